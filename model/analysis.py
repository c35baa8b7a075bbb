# =============================================================================
# analysis.py: bandwidth, margin, lock time and step error
# =============================================================================

import numpy as np
from scipy.optimize import brentq

from benches.loopmeasure import _edges as increasing
from benches.measure import MeasureError

LOCK_PPM       = 1.0          # frequency error that counts as locked
LOCK_AVERAGE   = 1e-6         # s, averaging window of the error
LOCK_HOLD      = 10e-6        # s, record needed beyond the lock time
STEP_SPAN      = 3e-6         # s after the release that step_error_pct reads
STEP_CYCLES    = 4            # cycles of the response's difference
FREQ_SPREAD    = 0.25         # largest share a divider cycle's VCO frequency may lie off r fref
GRID           = np.logspace(3, 9, 1201)


class Undecided(MeasureError):
    """A record that ends before its lock time can be told."""


# -----------------------------------------------------------------------------
# Linear loop at the lock point
# -----------------------------------------------------------------------------

def share_of_code(pump, icp_code):
    """The pump's currents at `icp_code` over those of its measured code."""
    return (icp_code + 1) / (pump["code"] + 1)


def loop_parts(params, band, icp_code, vlock):
    """The calibrated loop linearised at vlock: pump current (A a cycle of phase error), the
    oscillator's gain (Hz/V), R2, R3 and C3 as the loop sees them, C1, C2 and the loop delay."""
    pump = params["pump"]
    share = share_of_code(pump, icp_code)
    up = np.interp(vlock, pump["v"], pump["up"]) * share
    dn = np.interp(vlock, pump["v"], pump["dn"]) * share
    parts = {"icp": 0.5 * (up + dn) * params["gain_pulsed"], "c1": params["c_vctrl"],
             "r2": params["r2"], "c2": params["c2"], "r3": params["r3"],
             "c3": np.interp(vlock, params["c3"]["v"], params["c3"]["c"]), "tune_tau": params["tune_tau"]}
    hold = 0.0
    transfer = params.get("transfer")
    if transfer is not None:
        # switches closed while ref is low, from close_delay after its fall: R2 and R3 conduct
        # that share of the cycle, and the up pulse's charge, centred half its locked width
        # after the edge, waits for them
        opened = transfer["ref_high"] + transfer["close_delay"]
        closed = 1 - opened * params["fref"]
        parts["r2"] = (parts["r2"] + np.interp(vlock, transfer["v"], transfer["ron2"])) / closed
        parts["r3"] = (parts["r3"] + np.interp(vlock, transfer["v"], transfer["ron3"])) / closed
        bleed = np.interp(vlock, pump["v"], pump["bleed"]) * share
        hold = opened - 0.5 * bleed / up / params["fref"]
    levels = np.asarray(params["vco"]["levels"], float)
    a, b, _ = np.polyfit(levels, np.asarray(params["vco"]["f"], float)[band], 2)
    parts["kvco"] = 2 * a * vlock + b
    parts["delay"] = 0.5 / params["fref"] + params["div_delay"] + hold
    return parts


def filter_paths(parts, freq):
    """(Z, R3-C3 division, tuning pole) at freq: pump current to vctrl, vctrl to vc3, vc3 to the
    varactors."""
    s = 2j * np.pi * np.asarray(freq, float)
    admittance = (s * parts["c1"] + 1 / (parts["r2"] + 1 / (s * parts["c2"]))
                  + 1 / (parts["r3"] + 1 / (s * parts["c3"])))
    return 1 / admittance, 1 / (1 + s * parts["r3"] * parts["c3"]), 1 / (1 + s * parts["tune_tau"])


def open_loop(params, band, icp_code, vlock, ratio, freq):
    """G(j 2 pi f) of the calibrated loop linearised at vlock, and the phase margin's
    angle 180 + arg G, in degrees, continuous over frequency."""
    freq = np.asarray(freq, float)
    s = 2j * np.pi * freq
    parts = loop_parts(params, band, icp_code, vlock)
    impedance, divider, tuning = filter_paths(parts, freq)

    # G = Icp Z Kvco / (N s) with Z in V/A and Kvco in Hz/V: 2 pi of Kvco and of Kpd cancel
    shape = s * impedance
    gain = parts["icp"] * parts["kvco"] / ratio
    g = gain * shape * divider * tuning * np.exp(-s * parts["delay"]) / s**2
    margin = np.degrees(np.angle(shape) + np.angle(divider) + np.angle(tuning)
                        - 2 * np.pi * freq * parts["delay"])
    return g, margin


def bandwidth(params, band, icp_code, vlock, ratio):
    """-3 dB frequency of |G / (1 + G)| and the phase margin at |G| = 1: (Hz, degrees)."""
    g, _ = open_loop(params, band, icp_code, vlock, ratio, GRID)
    closed = np.abs(g / (1 + g))
    if not (closed[0] > 0.99 and closed[-1] < 0.5):
        raise MeasureError("the closed loop is not a lowpass over 1 kHz to 1 GHz")
    below = int(np.argmax(closed < 0.5 ** 0.5))
    crossing = int(np.argmax(np.abs(g) < 1))

    def closed_db(f):
        value = open_loop(params, band, icp_code, vlock, ratio, f)[0]
        return abs(value / (1 + value)) - 0.5 ** 0.5

    def open_db(f):
        return abs(open_loop(params, band, icp_code, vlock, ratio, f)[0]) - 1

    f3 = brentq(closed_db, GRID[below - 1], GRID[below], xtol=1e-3, rtol=1e-12)
    fc = brentq(open_db, GRID[crossing - 1], GRID[crossing], xtol=1e-3, rtol=1e-12)
    return float(f3), float(open_loop(params, band, icp_code, vlock, ratio, fc)[1])


# -----------------------------------------------------------------------------
# Frequency error and lock time
# -----------------------------------------------------------------------------

def _reference(ref, least):
    ref = increasing("reference", ref, least)
    period = np.diff(ref)
    if np.any(np.abs(period / np.median(period) - 1) > 0.01):
        raise MeasureError("the reference periods are not uniform")
    return ref, float(np.median(period))


def _moduli(div, moduli):
    """Moduli of the counts from each divider edge to the next, checked against the record."""
    moduli = np.asarray(moduli)
    if moduli.ndim != 1 or moduli.size < div.size - 1:
        raise MeasureError(f"{moduli.size} moduli for {div.size} divider edges")
    moduli = moduli[:div.size - 1]
    if np.any(moduli != np.round(moduli)) or np.any((moduli < 16) | (moduli > 63)):
        raise MeasureError("a modulus outside 16 to 63")
    return moduli.astype(float)


def vco_cycles(record):
    """The oscillator's phase in cycles at each divider edge from the commanded moduli:
    (divider edges, cycles counted from the first). Every divider cycle's mean frequency
    must lie within 25 % of the channel's, so that a lost or doubled edge fails."""
    div = increasing("divider", record["div"], 2)
    moduli = _moduli(div, record["m"])
    return div, np.concatenate(([0.0], np.cumsum(moduli)))


def freq_error(record, ratio, fref):
    """MASH-removed frequency error of each divider cycle, ppm: its commanded modulus over
    its length, against ratio x fref. Returns (each cycle's ending divider edge, error)."""
    div, cycles = vco_cycles(record)
    error = np.diff(cycles) / (np.diff(div) * ratio * fref) - 1
    if np.any(np.abs(error) > FREQ_SPREAD):
        raise MeasureError("a divider cycle whose count does not match its length")
    return div[1:], error * 1e6


def plain_average_error(record, ratio, fref, width=LOCK_AVERAGE):
    """Frequency error averaged with equal weight over `width`, ppm, for every window that
    ends on a divider edge and starts on the last divider edge at least `width` before it:
    the cycles counted between the two edges against their time. Returns (window ends,
    error). It reads the phase at the window's two ends only, so the MASH's cycle-to-cycle
    phase jitter at the edges stays in it undivided."""
    freq_error(record, ratio, fref)
    div, cycles = vco_cycles(record)
    ends = np.nonzero(div - div[0] >= width)[0]
    if ends.size == 0:
        raise MeasureError("the record is shorter than one averaging window")
    starts = np.searchsorted(div, div[ends] - width, side="right") - 1
    error = (cycles[ends] - cycles[starts]) / ((div[ends] - div[starts]) * ratio * fref) - 1
    return div[ends], error * 1e6


def average_error(record, ratio, fref, width=LOCK_AVERAGE):
    """Frequency error averaged over `width` with a triangular weight, ppm, for every window
    that ends on a divider edge: the MASH-removed phase (cycles counted against r fref, less
    the time) averaged over each half of the window, their difference over the distance of
    the halves' mean times. Returns (window ends, error)."""
    freq_error(record, ratio, fref)
    div, cycles = vco_cycles(record)
    excess = cycles / (ratio * fref) - (div - div[0])
    ends = np.nonzero(div - div[0] >= width)[0]
    if ends.size == 0:
        raise MeasureError("the record is shorter than one averaging window")
    starts = np.searchsorted(div, div[ends] - width, side="left")
    middles = np.searchsorted(div, div[ends] - width / 2, side="left")
    if np.any(middles - starts < 2) or np.any(ends + 1 - middles < 2):
        raise MeasureError("fewer than two divider edges in half an averaging window")
    t_sum = np.concatenate(([0.0], np.cumsum(div - div[0])))
    e_sum = np.concatenate(([0.0], np.cumsum(excess)))

    def mean(total, low, high):
        return (total[high] - total[low]) / (high - low)

    first_t, second_t = mean(t_sum, starts, middles), mean(t_sum, middles, ends + 1)
    first_e, second_e = mean(e_sum, starts, middles), mean(e_sum, middles, ends + 1)
    return div[ends], (second_e - first_e) / (second_t - first_t) * 1e6


def lock_time(record, ratio, fref, start=None):
    """Time from `start` (the record's t0) until the frequency error averaged over 1 us stays
    within 1 ppm, s. The record must run at least 10 us past that time."""
    start = float(record["t0"] if start is None else start)
    ends, error = average_error(record, ratio, fref)
    outside = np.nonzero(np.abs(error) > LOCK_PPM)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= ends.size:
        raise Undecided("the frequency error is outside 1 ppm at the end of the record")
    locked = ends[first]
    if ends[-1] - locked < LOCK_HOLD - 1e-12:
        raise Undecided(f"the record ends {(ends[-1] - locked) * 1e6:.2f} us after the lock, "
                           f"less than {LOCK_HOLD * 1e6:.0f} us")
    return float(locked - start)


# -----------------------------------------------------------------------------
# Step response
# -----------------------------------------------------------------------------

def response(ref_edges, div_edges, moduli, ratio, release, span=STEP_SPAN):
    """Frequency error set off by the release's phase step: y_k, the divider-minus-reference
    time of cycle k with the commanded MASH residue removed, and (y_k+4 - y_k) / 4 Tref for
    the cycles that start within `span` after the release. Cycle 0 pairs the first
    reference edge after the release with the first divider edge after it; moduli[j] is
    the count from divider edge j to j + 1. Returns (cycle start - release, response)."""
    ref, period = _reference(ref_edges, 2)
    div = increasing("divider", div_edges, 2)
    moduli = _moduli(div, moduli)
    first_ref = int(np.searchsorted(ref, release, side="right"))
    first_div = int(np.searchsorted(div, release, side="right"))
    if first_ref >= ref.size:
        raise MeasureError("no reference edge after the release")
    count = int(np.floor((span - (ref[first_ref] - release)) / period + 1e-9)) + 1 + STEP_CYCLES
    ref = ref[first_ref:first_ref + count]
    div = div[first_div:first_div + count]
    moduli = moduli[first_div:first_div + count - 1]
    if ref.size < count or div.size < count or moduli.size < count - 1:
        raise MeasureError(f"the record ends before {span * 1e6:.3g} us after the release")
    offset = div - ref
    if offset[0] < 0:
        raise MeasureError("the first divider edge after the release leads its reference edge")
    residue = np.concatenate(([0.0], np.cumsum(moduli - ratio))) / (ratio / period)
    y = offset - residue
    if np.any(np.abs(y) > period / 2) or np.any(np.abs(np.diff(y)) > period / 4):
        raise MeasureError("a divider edge that does not pair with its reference edge")
    value = (y[STEP_CYCLES:] - y[:-STEP_CYCLES]) / (STEP_CYCLES * period)
    return ref[:-STEP_CYCLES] - release, value


def step_error_pct(run_a_response, model_response):
    """Largest difference of the two responses as a share of run A's largest, %."""
    times_a, a = (np.asarray(part, float) for part in run_a_response)
    times_m, m = (np.asarray(part, float) for part in model_response)
    if a.size == 0 or a.shape != times_a.shape or m.shape != times_m.shape:
        raise MeasureError("a response whose times and values do not match")
    if a.shape != m.shape:
        raise MeasureError(f"responses of {a.size} and {m.size} cycles")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(m))):
        raise MeasureError("a response with a value that is not finite")
    period = np.median(np.diff(times_a)) if a.size > 1 else 0.0
    if np.any(np.abs(times_a - times_m) > 0.1 * period):
        raise MeasureError("the two responses are not on the same reference edges")
    peak = np.max(np.abs(a))
    if peak == 0:
        raise MeasureError("run A's response is zero")
    return float(100 * np.max(np.abs(m - a)) / peak)
