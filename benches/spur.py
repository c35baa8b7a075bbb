# ==============================================================================
# spur.py: reference spur with the oscillator's gain counted at the corner
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopmeasure as lm  # noqa: E402
from benches import measure  # noqa: E402
from benches import spicerun as sr  # noqa: E402
from benches.pump import loop_core, netlist_has, stdcells, tag, window_figures, worst_spur  # noqa: E402
from benches.loopcounts import calibrate  # noqa: E402

# ---- settings ----------------------------------------------------------------
FREF = 125e6
TREF = 1 / FREF
N = 25
LOCK_V = (0.6, 0.35, 0.85)
BLEED_SHARE = 0.25           # bleed current over pump current
C1, C2 = 4.97e-12, 148.9e-12  # filter at tt: weights of the level and the charge rate
VFORCE0, VFORCE_STEP = 0.30, 0.01
T_REF0 = 1e-9                # the reference's first rising edge
FORCED = 3                   # reference periods with force_en high
SETTLE = 12                  # periods after release before the window, past the pump's settling
MEASURED = 12                # periods read
PROBE_SETTLE = SETTLE        # first run: periods after release before its window
PROBE_PERIODS = 4            # first run: periods read
STEP_MIN = 50e-12            # second first run's least preset step: its rate must clear the noise
DRIFT_MAX = 1e-3             # vc2 over the measured window
T_MAX = 100e-12              # largest time step: within 0.2 dB of 20 ps steps
R_SOURCE = 50.0
T_EDGE = 100e-12


# ==============================================================================
# Arithmetic
# ==============================================================================

def local_gain(coeffs, v):
    """Slope of the counted tuning curve (parabola, high order first) at v, Hz/V."""
    gain = float(np.polyval(np.polyder(np.asarray(coeffs, float)), v))
    if not np.isfinite(gain) or gain <= 0:
        raise sr.BenchError(f"the counted tuning curve has no positive slope at {v:g} V ({gain:g} Hz/V)")
    return gain


def preset_step(preset, charge_rate, icp):
    """First guess at the balanced preset: the net charge rate into the filter (A) over a
    first run's window read as an offset error of charge_rate Tref / Icp."""
    if not (icp > 0 and np.isfinite([preset, charge_rate]).all()):
        raise sr.BenchError("a first run gave no charge rate to correct the preset")
    return preset - charge_rate * TREF / icp


def balanced_preset(presets, charge_rates, icp):
    """Preset where the net charge rate crosses zero, from two first runs of the same centre.
    The slope must have the sign of the pump's and lie within 0.1 to 3 times Icp / Tref."""
    (p0, p1), (r0, r1) = np.asarray(presets, float), np.asarray(charge_rates, float)
    if not np.isfinite([p0, p1, r0, r1]).all() or p0 == p1:
        raise sr.BenchError("the first runs gave no two presets and charge rates")
    slope = (r1 - r0) / (p1 - p0)
    if not 0.1 <= slope * TREF / icp <= 3:
        raise sr.BenchError(f"the charge rate moves {slope * TREF / icp:.3g} times Icp / Tref with the preset: "
                            f"no balance between {p0 * 1e9:.4f} and {p1 * 1e9:.4f} ns")
    return float(p1 - r1 / slope)


def check_drift(drifts, limit=DRIFT_MAX):
    """Fail the bench when vc2 moved more than `limit` (V) over any lock's window."""
    for vlock, drift in drifts.items():
        if not np.isfinite(drift) or drift > limit:
            raise sr.BenchError(f"vc2 drifts {drift * 1e3:.3g} mV over the window at {vlock:g} V, "
                                f"over {limit * 1e3:g} mV: the lock is not steady")


# ==============================================================================
# Lock deck
# ==============================================================================

def lock_deck(code, vlock, kvco, preset, centre, periods, record):
    vdd = sr.corner()["vdd"]
    dac = int(round((vlock - VFORCE0) / VFORCE_STEP))
    t_release = T_REF0 + FORCED * TREF + TREF / 2
    t_stop = T_REF0 + (periods + 1) * TREF
    # d_osc's output rises at (180 - init_phase) / 360 of a period
    init_phase = 180 - 360 * ((FREF * (T_REF0 + preset)) % 1)
    span = np.array([centre - 0.25, centre + 0.25])
    if netlist_has("vco_tune"):
        load = "xtune vdd33 vdd33 vc3 vdd33 0 vco_tune"
    else:
        # the whole oscillator, disabled: its tuning network is the same
        load = ("xvco op on vc3 0 0 0 0 0 0 vbias itv vdd33 0 vco\n"
                "cop op 0 20f\ncon on 0 20f")
    return "\n".join([
        f"* pump: locked at {centre:.5g} V, {kvco / 1e6:.4g} MHz/V, code {code}, preset {preset * 1e9:.4f} ns",
        sr.includes(), stdcells(),
        *loop_core(code, dac, t_release),
        load,
        # oscillator and divider in one: the divided clock's frequency follows vc3, and its edges
        # are events, so the analog steps break at them
        "aosc vc3 divd osc",
        f".model osc d_osc cntl_array=[{span[0]:.4f} {span[1]:.4f}] "
        f"freq_array=[{' '.join(f'{FREF + kvco * (v - centre) / N:.9e}' for v in span)}]",
        f"+ duty_cycle=0.5 init_phase={init_phase:.6f} rise_delay=1e-12 fall_delay=1e-12",
        "adiv [divd] [divs] div_d2a",
        f".model div_d2a dac_bridge out_low=0 out_high={vdd:g} out_undef=0 t_rise=30p t_fall=30p",
        "xdb div divs vdd 0 sg13g2_buf_2",
        ".save v(vc3) v(vctrl) v(ref) v(div) i(vdd) v(xcp.dum) v(vc2)",
        ".control",
        "set xtrtol=7",
        f"tran 10p {t_stop:g} 0 {T_MAX:g}",
        f"wrdata {record} v(vc3) v(vctrl) v(ref) v(div) i(vdd) v(xcp.dum) v(vc2)",
        "quit", ".endc", ".end"])


def offsets(t, ref, div, start, stop, vlock):
    """Times from each reference edge in [start, stop) to the divider edge after it."""
    vdd = float(np.max(ref))
    r_edges = measure.crossings(t, ref, vdd / 2)
    d_edges = measure.crossings(t, div, vdd / 2)
    r_edges = r_edges[(r_edges >= start) & (r_edges < stop)]
    found = []
    for edge in r_edges:
        after = d_edges[(d_edges > edge) & (d_edges < edge + TREF)]
        if len(after) != 1:
            raise sr.BenchError(f"no single divider edge within a period after {edge:g} s (lock at {vlock} V)")
        found.append(after[0] - edge)
    return np.asarray(found)


def period_means(t, x, starts):
    """Mean of x over the reference period from each time in `starts`."""
    means = []
    for start in starts:
        inside = (t >= start) & (t <= start + TREF)
        if np.count_nonzero(inside) < 2:
            raise sr.BenchError(f"no record over the period from {start:g} s")
        means.append(np.trapezoid(x[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return np.asarray(means)


def first_run(where, name, code, vlock, kvco, preset, centre, periods):
    """A run from `preset` with the oscillator centred on `centre`. Returns the net charge
    rate into C1 and C2 over the window PROBE_PERIODS long, PROBE_SETTLE periods after the
    release (A), and their charge-weighted level over the period after the release (V)."""
    sr.run(lock_deck(code, vlock, kvco, preset, centre, periods, f"{name}.txt"), where, name, minutes=10)
    t, (vc3, vctrl, ref, div, idd, dum, vc2) = sr.wrdata(where / f"{name}.txt", 7)

    def charge(starts):
        return C1 * period_means(t, vctrl, starts) + C2 * period_means(t, vc2, starts)

    level = float(charge([T_REF0 + (FORCED + 1) * TREF])[0] / (C1 + C2))
    if periods < FORCED + PROBE_SETTLE + PROBE_PERIODS:
        return None, level
    start = T_REF0 + (FORCED + PROBE_SETTLE) * TREF
    if len(offsets(t, ref, div, start, start + PROBE_PERIODS * TREF, vlock)) < PROBE_PERIODS - 1:
        raise sr.BenchError(f"the first run at {vlock} V has too few divider edges to correct the preset")
    starts = start + TREF * np.arange(PROBE_PERIODS)
    return float(np.polyfit(starts - start, charge(starts), 1)[0]), level


def balance(where, code, vlock, kvco):
    """The level the force path and its release leave on the filter, where the oscillator is
    centred, and the preset that balances the pump's charge once it has settled from the
    release: a short run for the level, then two runs of that centre, the second from the
    first's corrected preset, and the zero of the line through their charge rates."""
    icp = lm.ICP_UNIT * (code + 1)
    _, centre = first_run(where, "level", code, vlock, kvco, BLEED_SHARE * TREF, vlock, FORCED + 2)
    presets = [BLEED_SHARE * TREF]
    rates = [first_run(where, "probe", code, vlock, kvco, presets[0], centre,
                       FORCED + PROBE_SETTLE + PROBE_PERIODS)[0]]
    step = preset_step(presets[0], rates[0], icp) - presets[0]
    presets.append(presets[0] + np.copysign(max(abs(step), STEP_MIN), step))
    rates.append(first_run(where, "probe2", code, vlock, kvco, presets[1], centre,
                           FORCED + PROBE_SETTLE + PROBE_PERIODS)[0])
    return balanced_preset(presets, rates, icp), centre


def lock_figures(where, vlock, kvco):
    t, (vc3, vctrl, ref, div, idd, dum, vc2) = sr.wrdata(where / "lock.txt", 7)
    start = T_REF0 + (FORCED + SETTLE) * TREF
    stop = start + MEASURED * TREF
    amp = measure.tone_amplitude(t, vc3, FREF, start, MEASURED)
    found = offsets(t, ref, div, start, stop, vlock)
    if len(found) < MEASURED - 1:
        raise sr.BenchError(f"only {len(found)} reference edges in the window (lock at {vlock} V)")
    return window_figures(t, (vc3, vctrl, idd, dum, vc2), start, stop, found, kvco, amp)


# ==============================================================================
# Bench
# ==============================================================================

def body():
    for cell in ("vco", "coil", "cml23", "buf"):
        if not netlist_has(cell):
            raise sr.BenchError(f"the netlist has no {cell}: the counts load the oscillator with cell 1 "
                                f"and the buffer, and the filter's load is its tuning network")
    c = sr.corner()
    cal = calibrate(c, sr.folder("counts"))

    locks, codes, gains, presets, centres = {}, {}, {}, {}, {}
    for vlock in LOCK_V:
        gains[vlock] = local_gain(cal["coeffs"], vlock)
        try:
            codes[vlock] = lm.pump_code(gains[vlock])
        except measure.MeasureError as error:
            raise sr.BenchError(str(error)) from None
        where = sr.folder(f"lock_{tag(vlock)}")
        presets[vlock], centres[vlock] = balance(where, codes[vlock], vlock, gains[vlock])
        sr.run(lock_deck(codes[vlock], vlock, gains[vlock], presets[vlock], centres[vlock],
                         FORCED + SETTLE + MEASURED, "lock.txt"),
               where, "lock", minutes=10)
        locks[vlock] = lock_figures(where, vlock, gains[vlock])

    mid = LOCK_V[0]
    sr.figure("ref_spur_dbc", worst_spur(x["spur"] for x in locks.values()))
    sr.figure("band", cal["band"])
    for vlock in LOCK_V:
        sr.figure(f"ref_spur_{tag(vlock)}_dbc", locks[vlock]["spur"])
        sr.figure(f"kvco_{tag(vlock)}_mhz_v", gains[vlock] / 1e6)
        sr.figure(f"icp_code_{tag(vlock)}", codes[vlock])
        sr.figure(f"preset_{tag(vlock)}_ns", presets[vlock] * 1e9)
        sr.figure(f"centre_{tag(vlock)}_v", centres[vlock])
        sr.figure(f"vc2_drift_{tag(vlock)}_mv", locks[vlock]["drift"] * 1e3)
    sr.figure("vctrl_lock_v", locks[mid]["vc3"])
    sr.figure("phase_offset_ns", locks[mid]["offset"] * 1e9)
    sr.figure("dummy_err_mv", 1e3 * max(x["dum"] for x in locks.values()))
    sr.figure("pump_idd_ma", locks[mid]["idd"] * 1e3)
    sr.figure("vc2_drift_mv", 1e3 * max(x["drift"] for x in locks.values()))
    check_drift({vlock: locks[vlock]["drift"] for vlock in LOCK_V})


if __name__ == "__main__":
    sr.main(body)
