# =============================================================================
# cases.py: the control logic's self-checking cases around the model
# =============================================================================

import copy

import numpy as np

from model.loop import Loop

FREF        = 125e6
TREF        = 1 / FREF
WORD_REF    = 3172232
MARGIN      = 0.7e-9          # first divider edge after the release behind its reference edge
UP_FIRST    = (1.0e-9, 3.5e-9)  # first up pulse after the release, about Tref / 4
SETTLED_PPM = 5.0             # frequency error over the last 2 us of a locked case
LAST        = 2e-6
PLANT       = {"module": "model.loop", "class": "Loop"}


def channel(ratio):
    return int(round((ratio - 24) * 2**24))


def ratio_of(value):
    return 24 + value / 2**24


def vforce_code(volts):
    return int(round((volts - 0.30) / 0.010))


# -----------------------------------------------------------------------------
# Plants
# -----------------------------------------------------------------------------

def scaled(params, shift=1.0, slope=1.0):
    """A copy of the parameters whose oscillator is moved by `shift` and whose gain about
    0.6 V is multiplied by `slope`, for cases the real oscillator cannot give."""
    out = copy.deepcopy(params)
    table = np.asarray(out["vco"]["f"], float)
    middle = table[:, [1]]
    out["vco"]["f"] = (shift * (middle + slope * (table - middle))).tolist()
    return out


def nearest_band(params, ratio):
    """The band whose frequency at the forced 0.6 V lies nearest the target."""
    loop = Loop(params)
    level = loop.force_level(vforce_code(0.6))
    f = np.array([loop.frequency(b, level)[0] for b in range(loop.bands)])
    return int(np.argmin(np.abs(f - ratio * FREF)))


def edge_channel(params, vlock):
    """(band, ratio) of a channel that locks at `vlock` in the band nearest r = 25 there."""
    loop = Loop(params)
    ratios = np.array([loop.frequency(b, vlock)[0] for b in range(loop.bands)]) / FREF
    inside = np.nonzero((ratios > 24.52) & (ratios < 25.48))[0]
    if inside.size == 0:
        raise ValueError(f"no band reaches 24.5 to 25.5 at {vlock} V")
    band = int(inside[np.argmin(np.abs(ratios[inside] - 25.0))])
    return band, float(ratios[band])


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def logic_cases(params):
    """Every case of the logic bench: (case for the harness, checks to make)."""
    ref = 25 + WORD_REF / 2**24
    low_band, low_ratio = edge_channel(params, 0.36)
    high_band, high_ratio = edge_channel(params, 0.84)
    out = []

    def add(name, ratio, checks, plant=params, t_end=26.0, ref_phase=0.0, **extra):
        case = {"name": name, "channel": channel(ratio), "t_end_us": t_end,
                "plant": dict(PLANT, params=plant, ref_phase=ref_phase), **extra}
        out.append((case, checks))

    # cold starts
    add("cold_search", ref, {"lock": True, "band": nearest_band(params, ref)})
    add("cold_low", low_ratio, {"lock": True, "vlock": 0.36}, control=4, overrides={"band": low_band})
    add("cold_high", high_ratio, {"lock": True, "vlock": 0.84}, control=4, overrides={"band": high_band})

    # targets out of range and a calibration that cannot succeed
    loop = Loop(params)
    top = loop.frequency(loop.bands - 1, 0.85)[0] / FREF
    bottom = loop.frequency(0, 0.35)[0] / FREF
    add("range_above", 25.45, {"flag": "oor_hi"}, plant=scaled(params, shift=0.98 * 25.45 / top), t_end=16.0)
    add("range_below", 24.55, {"flag": "oor_lo"}, plant=scaled(params, shift=1.02 * 24.55 / bottom), t_end=16.0)
    add("cal_fail", ref, {"flag": "cal_fail"}, plant=scaled(params, slope=0.15), t_end=16.0)

    # loss of lock and relock
    add("lost_relock", ref, {"lock": True, "lost": True, "restarts": 2}, t_end=50.0, control=2,
        actions=[{"t_us": 24.0, "upset_band": 8}])

    # register writes while locked
    add("refused_write", ref, {"lock": True, "refused": True, "ratio": ref}, t_end=30.0,
        actions=[{"t_us": 22.0, "write": [0, channel(25.6)]}])
    add("rechannel_near", ref, {"lock": True, "ratio": ref + 0.01, "restarts": 1}, t_end=40.0,
        actions=[{"t_us": 22.0, "write": [0, channel(ref + 0.01)]}])
    add("rechannel_far", ref, {"lock": True, "ratio": ref - 0.3, "restarts": 2,
                               "band": nearest_band(params, ref - 0.3)}, t_end=50.0,
        actions=[{"t_us": 22.0, "write": [0, channel(ref - 0.3)]}])

    # releases at x near 1 and near 0, from both halves of the reference period
    for ratio in (24.99, 25.01):
        for half in (0.0, 0.5):
            add(f"release_{ratio:.2f}_{'early' if half == 0 else 'late'}", ratio,
                {"lock": True, "release": True, "band": nearest_band(params, ratio)}, ref_phase=half)
    return out


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def settled_ppm(record, ratio):
    """Frequency error over the record's last 2 us, ppm: VCO cycles counted from the
    commanded moduli between two divider edges 2 us apart."""
    div = np.asarray(record["edges"]["div"], float)
    m = np.asarray(record["edges"]["m"], float)
    last = div.size - 1
    first = int(np.searchsorted(div, div[last] - LAST))
    cycles = np.sum(m[first:last])
    return (cycles / ((div[last] - div[first]) * ratio * FREF) - 1) * 1e6


def first_up(record):
    """Width of the first up pulse after the release, s."""
    t = np.asarray(record["pulses"]["up_t"], float)
    width = np.asarray(record["pulses"]["up"], float)
    after = np.nonzero(t > record["release_t"])[0]
    return float(width[after[0]]) if after.size else None


def check(case, checks, record, params):
    """Failed checks of one case, as sentences."""
    failed = []
    final = record["final"]
    starts = sum(1 for _, name in record["steps"] if name == "wake")
    if record["unknown_count"]:
        failed.append(f"{record['unknown_count']} unknown outputs after reset")
    if checks.get("lock"):
        if final["locked"] != 1:
            failed.append("not locked at the end")
        if record["release_t"] is None:
            failed.append("never released")
        else:
            ratio = checks.get("ratio", ratio_of(case["channel"]))
            error = settled_ppm(record, ratio)
            if abs(error) > SETTLED_PPM:
                failed.append(f"{error:.2f} ppm off r = {ratio:.6f} at the end")
        if any(final[flag] for flag in ("oor_hi", "oor_lo", "cal_fail")):
            failed.append("a fault flag set on a channel in range")
    if "band" in checks and final["band"] != checks["band"]:
        failed.append(f"band {final['band']}, the nearest at 0.6 V is {checks['band']}")
    if "vlock" in checks:
        code = record["vlock_code"]
        if code is None or abs(code - vforce_code(checks["vlock"])) > 3:
            failed.append(f"vlock code {code} for a lock at {checks['vlock']} V")
    if "flag" in checks:
        if final[checks["flag"]] != 1:
            failed.append(f"{checks['flag']} not set")
        if final["locked"] or record["locked_us"] is not None:
            failed.append("lock claimed")
        if record["release_t"] is not None or final["force_en"] != 1:
            failed.append("the loop was released or left unforced")
    if checks.get("lost") and final["lol"] != 1:
        failed.append("loss of lock not reported")
    if "restarts" in checks and starts != checks["restarts"]:
        failed.append(f"{starts} starts of the sequence, not {checks['restarts']}")
    if checks.get("refused") and record["refused"] != 1:
        failed.append("out-of-range channel not refused")
    if checks.get("release") and record["release_t"] is not None:
        offset = record["release_offset_ns"]
        if offset is None or offset * 1e-9 < MARGIN:
            failed.append(f"first divider edge {offset} ns behind its reference edge")
        width = first_up(record)
        if width is None or not UP_FIRST[0] <= width <= UP_FIRST[1]:
            failed.append(f"first up pulse {width} s, not about Tref/4")
    return failed
