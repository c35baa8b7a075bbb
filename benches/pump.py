# ==============================================================================
# pump.py: reference spur of PFD, pump, filter and bias
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun as sr  # noqa: E402
from benches import measure  # noqa: E402

# ---- settings ----------------------------------------------------------------
FREF = 125e6
TREF = 1 / FREF
N = 25
ICP_NOMINAL = 190e-6         # at Kvco 100 MHz/V and N 25
KVCO_NOMINAL = 100e6
UNIT = 12.5e-6
LOCK_V = (0.6, 0.35, 0.85)
# Local gain of the transistor oscillator in band 16 at tt: the slope over +-50 mV of its
# frequency (7 ns a level, 50 steps a cycle), read by this bench's own gain deck before that
# deck was taken out for run time. The code scales Icp as 1 / Kvco, so the spur hardly
# depends on the gain and one stated figure serves every corner.
KVCO = {0.35: 108.4e6, 0.6: 109.1e6, 0.85: 96.6e6}
# Preset phase: the bleed's quarter (2.0 ns) less the divider buffer's delay and the reset
# pulses' net charge. It was set with the bleed on from the operating point. The release
# only moves the bleed from dum onto vctrl, and vc2 moves 2.4 mV over the window at fast.
OFFSET = 1.87e-9
VFORCE0, VFORCE_STEP = 0.30, 0.01
T_REF0 = 1e-9                # the reference's first rising edge
FORCED = 3                   # reference periods with force_en high
SETTLE = 6                   # periods after release before the window
MEASURED = 8                 # periods read: worst spur within 0.1 dB of 12 at tt and fast
T_MAX = 100e-12              # largest time step: within 0.2 dB of 20 ps steps
R_SOURCE = 50.0
T_EDGE = 100e-12


def tag(v):
    return f"{int(round(v * 100)):03d}"


def pump_code(kvco):
    if not kvco > 0:
        raise sr.BenchError(f"the oscillator's gain {kvco:g} Hz/V is not positive")
    code = int(round(ICP_NOMINAL * (KVCO_NOMINAL / kvco) / UNIT)) - 1
    if not 0 <= code <= 63:
        raise sr.BenchError(f"pump code {code} for Kvco {kvco:g} Hz/V is outside 0..63")
    return code


def netlist_has(cell):
    text = Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text().lower()
    return f".subckt {cell} " in text or f".subckt {cell}\n" in text


def stdcells():
    return "" if netlist_has("sg13g2_dfrbp_1") else ".include sg13g2_stdcell.spice"


def worst_spur(spurs):
    """The reference spur judged at a corner: the largest of the lock voltages', dBc."""
    values = np.asarray(list(spurs), float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise sr.BenchError(f"no spur to judge among {list(spurs)}")
    return float(np.max(values))


def loop_core(code, dac, t_release):
    """Supplies, bias, codes, force release, reference, PFD, pump and filter of the spur decks."""
    vdd = sr.corner()["vdd"]
    return [
        "vdd vdd 0 {vdd}", "v33 vdd33 0 {vdd33}", "ven en 0 {vdd}",
        "xbias en vf0 vf1 vf2 vf3 vf4 vf5 iref itv it1 it2 itb vforce vdd33 vdd 0 bias",
        # the tails' consumers: hv NMOS diodes, as in the VCO, CML cells and buffer
        "xdt1 itv itv 0 0 sg13_hv_nmos w=10u l=1u", "xdt2 it1 it1 0 0 sg13_hv_nmos w=10u l=1u",
        "xdt3 it2 it2 0 0 sg13_hv_nmos w=10u l=1u", "xdt4 itb itb 0 0 sg13_hv_nmos w=10u l=1u",
        *[f"vb{k} icp{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(6)],
        *[f"vv{k} vf{k} 0 {{vdd*{(dac >> k) & 1}}}" for k in range(6)],
        # force_en and the PFD's rst from kit inverters, high until the release; bleed_en
        # from force_en, so the bleed runs into dum while forcing
        f"vfd fed 0 pwl(0 0 {t_release:g} 0 {t_release + T_EDGE:g} {vdd:g})",
        "xfe force_en fed vdd 0 sg13g2_inv_1",
        "xrs rst fed vdd 0 sg13g2_inv_1",
        "xbl bleed_en force_en vdd 0 sg13g2_inv_1",
        f"vref refs 0 pulse(0 {{vdd}} {T_REF0 - T_EDGE / 2:g} {T_EDGE:g} {T_EDGE:g} "
        f"{TREF / 2 - T_EDGE:g} {TREF:g})",
        f"rref refs ref {R_SOURCE:g}",
        "xpfd ref div rst up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb ref vctrl vg2 vg3 vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp",
        "xlpf vctrl vg2 vg3 vc2 vc3 0 lpf"]


def lock_deck(code, vlock, kvco):
    vdd = sr.corner()["vdd"]
    dac = int(round((vlock - VFORCE0) / VFORCE_STEP))
    t_release = T_REF0 + FORCED * TREF + TREF / 2
    # the run ends one step past the window
    t_stop = T_REF0 + (FORCED + SETTLE + MEASURED) * TREF + T_MAX
    ph0 = N * (1 - ((FREF * (T_REF0 + T_EDGE / 2 + OFFSET)) % 1))
    tuning = "vco_tune" if netlist_has("vco_tune") else None
    if tuning:
        load = "xtune vdd33 vdd33 vc3 vdd33 0 vco_tune"
    else:
        # the whole oscillator, disabled: its tuning network is the same
        load = ("xvco op on vc3 0 0 0 0 0 0 vbias itv vdd33 0 vco\n"
                "cop op 0 20f\ncon on 0 20f")
    return "\n".join([
        f"* pump: locked at {vlock:g} V, {kvco / 1e6:.4g} MHz/V, code {code}",
        sr.includes(), stdcells(),
        f'.include "{sr.ROOT / "benches/behavioural/pump_vco.sp"}"',
        f'.include "{sr.ROOT / "benches/behavioural/pump_div.sp"}"',
        *loop_core(code, dac, t_release),
        load,
        f"xosc vc3 ph 0 pump_vco kvco={kvco:.6g} vlock={vlock:g}",
        f"xdiv ph divs vdd 0 pump_div n={N} fref={FREF:g}",
        "xdb div divs vdd 0 sg13g2_buf_2",
        f".ic v(ph)={ph0:.6f}",
        ".save v(vc3) v(vctrl) v(ref) v(div) i(vdd) v(xcp.dum) v(vc2)",
        # KLU: spur within 0.02 dB, 0.9x the run time
        ".option klu",
        ".control",
        f"tran 10p {t_stop:g} 0 {T_MAX:g}",
        "wrdata lock.txt v(vc3) v(vctrl) v(ref) v(div) i(vdd) v(xcp.dum) v(vc2)",
        "quit", ".endc", ".end"])


def lock_figures(where, vlock, kvco):
    t, (vc3, vctrl, ref, div, idd, dum, vc2) = sr.wrdata(where / "lock.txt", 7)
    start = T_REF0 + (FORCED + SETTLE) * TREF
    stop = start + MEASURED * TREF
    amp = measure.tone_amplitude(t, vc3, FREF, start, MEASURED)
    vdd = float(np.max(ref))
    r_edges = measure.crossings(t, ref, vdd / 2)
    d_edges = measure.crossings(t, div, vdd / 2)
    r_edges = r_edges[(r_edges >= start) & (r_edges < stop)]
    offsets = []
    for edge in r_edges:
        after = d_edges[(d_edges > edge) & (d_edges < edge + TREF)]
        if len(after) != 1:
            raise sr.BenchError(f"no single divider edge within a period after {edge:g} s (lock at {vlock} V)")
        offsets.append(after[0] - edge)
    if len(offsets) < MEASURED - 1:
        raise sr.BenchError(f"only {len(offsets)} reference edges in the window (lock at {vlock} V)")
    return window_figures(t, (vc3, vctrl, idd, dum, vc2), start, stop, offsets, kvco, amp)


def window_figures(t, records, start, stop, offsets, kvco, amp):
    """Spur, mean offset, mean levels, dummy error and vc2's drift over the window from
    the records (vc3, vctrl, idd, dum, vc2)."""
    vc3, vctrl, idd, dum, vc2 = records
    window = (t >= start) & (t <= stop)

    def mean(x):
        tw, xw = t[window], x[window]
        return float(np.sum(0.5 * (xw[1:] + xw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))

    return {"spur": measure.fm_spur_dbc(kvco, amp, FREF), "offset": float(np.mean(offsets)),
            "vc3": mean(vc3), "idd": -mean(idd),
            "dum": abs(mean(dum) - mean(vctrl)),
            "drift": abs(float(np.interp(stop, t, vc2) - np.interp(start, t, vc2)))}


def body():
    for cell in ("vco", "coil"):
        if not netlist_has(cell):
            raise sr.BenchError(f"the netlist has no {cell}: the filter's load is the oscillator's "
                                f"tuning network, so the cell list must hold vco and coil")
    locks, codes = {}, {}
    for vlock in LOCK_V:
        codes[vlock] = pump_code(KVCO[vlock])
        where = sr.folder(f"lock_{tag(vlock)}")
        sr.run(lock_deck(codes[vlock], vlock, KVCO[vlock]), where, "lock", minutes=10)
        locks[vlock] = lock_figures(where, vlock, KVCO[vlock])

    mid = LOCK_V[0]
    sr.figure("ref_spur_dbc", worst_spur(x["spur"] for x in locks.values()))
    for vlock in LOCK_V:
        sr.figure(f"ref_spur_{tag(vlock)}_dbc", locks[vlock]["spur"])
        sr.figure(f"icp_code_{tag(vlock)}", codes[vlock])
    sr.figure("vctrl_lock_v", locks[mid]["vc3"])
    sr.figure("phase_offset_ns", locks[mid]["offset"] * 1e9)
    sr.figure("dummy_err_mv", 1e3 * max(x["dum"] for x in locks.values()))
    sr.figure("pump_idd_ma", locks[mid]["idd"] * 1e3)
    # how steady the window is: C2's largest change over it
    sr.figure("vc2_drift_mv", 1e3 * max(x["drift"] for x in locks.values()))


if __name__ == "__main__":
    sr.main(body)
