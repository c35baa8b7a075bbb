"""The pump bench: PFD, pump, filter and bias in transistors, locked on an ideal oscillator of
the transistor oscillator's measured gain.

Decks, each at the corner signoff hands over ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):

kvco   the transistor oscillator (spice/vco.sp with its coil, fed by the bias block, band 16 of
       32, outputs into 20 fF each) at vctrl 0.30, 0.40, 0.55, 0.65, 0.80 and 0.90 V: 7 ns each,
       frequency from the interpolated zero crossings of the last 4 ns, 50 steps a cycle (the
       0.13 % that trap reads low cancels in a slope). The local gain at 0.35, 0.6 and 0.85 V is
       the slope of each pair, as the calibration takes it from counts (Epicycle-Tx
       architecture, "Loop, nominal").
dc     the bias block feeding three pumps at the middle lock's code, one with up held on, one
       with dn held on, one with only the bleed; vctrl swept 0.25 to 0.95 V in 25 mV steps at
       -40 C, the corner's temperature and 125 C (R7: "at every corner and temperature"); R2 of
       the filter measured in the same deck.
force  the pump with force_en high: +-20 uA into vctrl, then into vc2, at the corner's
       temperature: the force buffer's output resistance at each node.
lock   bias, PFD, pump and filter in transistors; an ideal oscillator of the local gain about
       the lock voltage and an ideal divider by N (benches/behavioural/pump_vco.sp,
       pump_div.sp, the oscillator with 1 pF of varactor input on vc3); a 125 MHz reference;
       bleed on; the code calibrated for that gain; started at lock (.ic on the filter nodes,
       the oscillator's phase at the predicted offset, the PFD cleared) and run PERIODS
       reference cycles, the ripple read over the last MEASURED. One run at each lock voltage of
       LOCK_V: the window's middle and ends (R7).

Figures (Epicycle-Tx architecture, section Rows; design review, R3, R7, R15):
  ref_spur_dbc        worst reference spur over the lock voltages: the peak A of vc3's (the
                      oscillator input's) 125 MHz component over a whole number of reference
                      periods, spur = 20 log10(Kvco A / (2 fref)) (narrowband FM)
  ref_spur_<v>_dbc    the same at each lock voltage (035, 060, 085)
  kvco_<v>_mhz_v      the oscillator's local gain there
  icp_code_<v>        the code calibrated for it: round(190 uA x (100 MHz/V / Kvco) / 12.5 uA) - 1
  icp_r2_v            Icp x R2 as measured: the up current at vctrl 0.6 V (the up current sets the
                      loop gain: the phase error moves only the up pulse) times the filter's R2,
                      at the corner's temperature; icp_r2_m40_v, icp_r2_125_v at -40 and 125 C
  icp_r2_unit_mv      the same over (code + 1), at the corner's temperature, -40 and 125 C
                      (icp_r2_unit_m40_mv, icp_r2_unit_125_mv): the bias's tracking alone, free of
                      the code's N / Kvco scaling, comparable across corners
  cp_window_err_pct   largest |I / I(0.6 V) - 1| of Iup and Idn over vctrl 0.35 to 0.85 V, over
                      the three temperatures, in %
  bleed_ratio         bleed over the up current at 0.6 V (the plan: 0.25)
  icp_ua              the up current at 0.6 V at the middle code
  force_rout_vctrl_ohm, force_rout_vc2_ohm   the force buffer's output resistance
  vctrl_lock_v        mean of vc3 over the measured periods at the middle lock (its aim: 0.6 V)
  phase_offset_ns     mean time from ref's rising edge to div's, same run (the plan: 2 ns)
  dummy_err_mv        largest |mean(dum) - mean(vctrl)| over the lock runs: how well the dummy
                      buffer holds the steering node at vctrl
  pump_idd_ma         mean current from vdd (PFD and pump) over that run
  pump_idd_force_ma   the pump's current from vdd with force_en high (force deck, bleed on)
  bias_idd33_ma       mean current from vdd33 (the bias block and its six outputs) over that run
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun as sr  # noqa: E402
from benches import measure  # noqa: E402

FREF = 125e6
TREF = 1 / FREF
N = 25
ICP_NOMINAL = 190e-6         # at Kvco 100 MHz/V and N 25 (Epicycle-Tx architecture, "Loop, nominal")
KVCO_NOMINAL = 100e6
UNIT = 12.5e-6
LOCK_V = (0.6, 0.35, 0.85)   # the window's middle first, then its ends (R7)
KVCO_STEP = 0.05             # the gain at v is the slope between v - 0.05 and v + 0.05 V
BAND = 16                    # a middle band of 32
VCO_STEP = 1 / (3.2e9 * 50)  # 50 steps a cycle
PERIODS = 20                 # reference cycles simulated per lock
MEASURED = 12                # the last whole periods: within 0.2 dB of later windows at tt, slow, fast
T_MAX = 100e-12              # largest time step of a lock: the spur is within 0.2 dB of 20 ps steps
T_REF0 = 1e-9                # the reference's first rising edge starts here (20 ps ramp)
BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural"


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
    """The kit's standard cells, unless the netlist signoff hands over holds them already."""
    return "" if netlist_has("sg13g2_dfrbp_1") else ".include sg13g2_stdcell.spice"


def code_sources(code, bleed=True, force=False):
    lines = [f"vb{k} icp{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(6)]
    lines.append(f"vbl bleed_en 0 {{vdd*{int(bleed)}}}")
    lines.append(f"vfe force_en 0 {{vdd*{int(force)}}}")
    return "\n".join(lines)


def supplies():
    return "\n".join([
        "vdd vdd 0 {vdd}", "v33 vdd33 0 {vdd33}", "ven en 0 {vdd}",
        "xbias en iref itv it1 it2 itb vforce vdd33 vdd 0 bias",
        # the tails' consumers: hv NMOS diodes, as in the VCO, CML cells and buffer
        "xdt1 itv itv 0 0 sg13_hv_nmos w=10u l=1u", "xdt2 it1 it1 0 0 sg13_hv_nmos w=10u l=1u",
        "xdt3 it2 it2 0 0 sg13_hv_nmos w=10u l=1u", "xdt4 itb itb 0 0 sg13_hv_nmos w=10u l=1u"])


def kvco_points():
    return sorted({round(v + s * KVCO_STEP, 3) for v in LOCK_V for s in (-1, 1)})


def kvco_deck(vdd33):
    bits = [(BAND >> k) & 1 for k in range(5)]
    lines = [f"* pump bench: the oscillator's gain, band {BAND}", sr.includes(),
             "vdd vdd 0 {vdd}", "v33 vdd33 0 {vdd33}", "ven en 0 {vdd}",
             "xbias en iref itv it1 it2 itb vforce vdd33 vdd 0 bias",
             "xdir iref iref 0 0 sg13_lv_nmos w=5u l=6u m=4",
             "xd1 it1 it1 0 0 sg13_hv_nmos w=10u l=1u", "xd2 it2 it2 0 0 sg13_hv_nmos w=10u l=1u",
             "xd3 itb itb 0 0 sg13_hv_nmos w=10u l=1u",
             "vc vctrl 0 0.6", *[f"vbb{k} b{k} 0 {{vdd*{b}}}" for k, b in enumerate(bits)],
             "xvco op on vctrl b0 b1 b2 b3 b4 en vbias itv vdd33 0 vco",
             "cop op 0 20f", "con on 0 20f",
             # a small imbalance starts the oscillation at once
             f".ic v(xvco.tp)={vdd33 + 0.05:g} v(xvco.tn)={vdd33 - 0.05:g}",
             ".control"]
    for k, v in enumerate(kvco_points()):
        lines += [f"alter vc dc={v:g}", f"tran {VCO_STEP:.4g} 7n 0 {VCO_STEP:.4g}",
                  f"wrdata vco{k}.txt v(op)-v(on)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def kvco_figures(where):
    freq = {}
    for k, v in enumerate(kvco_points()):
        t, (vd,) = sr.wrdata(where / f"vco{k}.txt", 1)
        freq[v] = measure.frequency(t, vd, 3e-9, 7e-9)
    return {v: (freq[round(v + KVCO_STEP, 3)] - freq[round(v - KVCO_STEP, 3)]) / (2 * KVCO_STEP)
            for v in LOCK_V}, freq


def dc_deck(code, temps):
    cps = []
    # a: up held on (dn to the dummy); b: dn held on; c: bleed alone
    for t, up, dn, bleed in (("a", 1, 0, 0), ("b", 0, 1, 0), ("c", 0, 0, 1)):
        cps.append(f"xb{t} en iref{t} itv{t} it1{t} it2{t} itb{t} vf{t} vdd33 vdd 0 bias")
        cps.append(f"vu{t} up{t} 0 {{vdd*{up}}}\nvub{t} upb{t} 0 {{vdd*{1 - up}}}")
        cps.append(f"vd{t} dn{t} 0 {{vdd*{dn}}}\nvdb{t} dnb{t} 0 {{vdd*{1 - dn}}}")
        cps.append(f"vbl{t} bl{t} 0 {{vdd*{bleed}}}")
        cps.append(f"vm{t} vsw vc{t} 0")
        cps.append(f"x{t} up{t} upb{t} dn{t} dnb{t} vc{t} vc{t} icp0 icp1 icp2 icp3 icp4 "
                   f"icp5 bl{t} force_en vf{t} iref{t} vdd 0 cp")
        for k in ("itv", "it1", "it2", "itb"):
            cps.append(f"xl{k}{t} {k}{t} {k}{t} 0 0 sg13_hv_nmos w=10u l=1u")
    lines = ["* pump bench: DC sweeps of the up, down and bleed currents over vctrl", sr.includes(),
             stdcells(), "vdd vdd 0 {vdd}", "v33 vdd33 0 {vdd33}", "ven en 0 {vdd}",
             code_sources(code, bleed=False), *cps,
             "vs vsw 0 0.6",
             "* R2 of the filter: 1 V across vctrl to vc2",
             "vr2 r2a 0 1", "xr2 r2a 0 r2c 0 lpf",
             ".control"]
    for k, temp in enumerate(temps):
        lines += [f"option temp={temp:g}", "dc vs 0.25 0.95 0.025",
                  f"wrdata dc{k}.txt i(vma) i(vmb) i(vmc) i(vr2)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def dc_figures(where, temps):
    out = {}
    for k, temp in enumerate(temps):
        v, (ia, ib, ic, ir2) = sr.wrdata(where / f"dc{k}.txt", 4)
        iup, idn, ibl = -ia, ib, ic
        r2 = -1.0 / float(np.mean(ir2))         # 1 V across R2: the source delivers 1/R2
        i_up = float(np.interp(0.6, v, iup))
        if i_up <= 0 or r2 <= 0:
            raise sr.BenchError(f"no up current or no R2 at {temp:g} C")
        err = max(measure.window_error(v, iup, 0.35, 0.85, 0.6),
                  measure.window_error(v, idn, 0.35, 0.85, 0.6))
        out[temp] = {"iup": i_up, "idn": float(np.interp(0.6, v, idn)),
                     "ibl": float(np.interp(0.6, v, ibl)), "r2": r2, "err": err}
    return out


def force_deck(code):
    return "\n".join([
        "* pump bench: the force buffer's output resistance", sr.includes(), stdcells(),
        supplies(), code_sources(code, bleed=True, force=True),
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        "iv 0 vctrl 0", "iv2 0 vc2 0",
        "xcp up upb dn dnb vctrl vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp",
        ".control",
        "dc iv -20u 20u 20u", "wrdata force1.txt v(vctrl) i(vdd)", "destroy all",
        "dc iv2 -20u 20u 20u", "wrdata force2.txt v(vc2)",
        "quit", ".endc", ".end"])


def force_figures(where):
    out = []
    for name, cols in (("force1.txt", 2), ("force2.txt", 1)):
        i, vecs = sr.wrdata(where / name, cols)
        if len(i) != 3:
            raise sr.BenchError(f"{name} holds {len(i)} points, not 3")
        out.append(float((vecs[0][-1] - vecs[0][0]) / (i[-1] - i[0])))
        if cols == 2:
            idd_force = -float(vecs[1][1])     # vdd's current with nothing injected
    return out, idd_force


def lock_deck(code, vlock, kvco, offset):
    ph0 = N * (1 - ((FREF * (T_REF0 + 10e-12 + offset)) % 1))
    t_stop = PERIODS * TREF + T_REF0
    return "\n".join([
        f"* pump bench: locked at vctrl {vlock:g} V on an ideal oscillator of {kvco / 1e6:.4g} MHz/V",
        sr.includes(), stdcells(),
        f'.include "{BEHAVIOURAL / "pump_vco.sp"}"', f'.include "{BEHAVIOURAL / "pump_div.sp"}"',
        supplies(), code_sources(code, bleed=True),
        f"vref ref 0 pulse(0 {{vdd}} {T_REF0:g} 20p 20p {TREF / 2 - 20e-12:g} {TREF:g})",
        "xpfd ref div up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb vctrl vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp",
        "xlpf vctrl vc2 vc3 0 lpf",
        f"xosc vc3 ph 0 pump_vco kvco={kvco:.6g} vlock={vlock:g} cin=1p",
        f"xdiv ph div vdd 0 pump_div n={N} fref={FREF:g}",
        # the filter and the oscillator's phase at lock; the PFD's reset held during the
        # operating point, so both flip-flops start cleared (a latch's DC state is arbitrary)
        f".ic v(vctrl)={vlock:g} v(vc2)={vlock:g} v(vc3)={vlock:g} v(ph)={ph0:.6f} v(xpfd.rstb)=0",
        ".save v(vc3) v(vctrl) v(ref) v(div) i(vdd) i(v33) v(xcp.dum)",
        ".control",
        f"tran 10p {t_stop:g} 0 {T_MAX:g}",
        "wrdata lock.txt v(vc3) v(vctrl) v(ref) v(div) i(vdd) i(v33) v(xcp.dum)",
        "quit", ".endc", ".end"])


def lock_figures(where, vlock, kvco):
    t, (vc3, vctrl, ref, div, idd, idd33, dum) = sr.wrdata(where / "lock.txt", 7)
    start = T_REF0 + (PERIODS - MEASURED - 1) * TREF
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
    window = (t >= start) & (t <= stop)

    def mean(x):                                 # time average over the window
        tw, xw = t[window], x[window]
        return float(np.sum(0.5 * (xw[1:] + xw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))

    return {"spur": measure.fm_spur_dbc(kvco, amp, FREF), "amp": amp,
            "offset": float(np.mean(offsets)), "vc3": mean(vc3),
            "idd": -mean(idd), "idd33": -mean(idd33), "dum": abs(mean(dum) - mean(vctrl))}


def body():
    corner = sr.corner()
    for cell in ("vco", "coil"):
        if not netlist_has(cell):
            raise sr.BenchError(f"the netlist has no {cell}: the pump bench measures the oscillator's "
                                f"gain, so its cell list must hold vco and coil")
    where = sr.folder("kvco")
    sr.run(kvco_deck(corner["vdd33"]), where, "kvco", minutes=5)
    kvco, _ = kvco_figures(where)
    codes = {v: pump_code(kvco[v]) for v in LOCK_V}
    mid = LOCK_V[0]

    temps = sorted({corner["temp"], -40.0, 125.0})
    where = sr.folder("dc")
    sr.run(dc_deck(codes[mid], temps), where, "dc", minutes=5)
    dc = dc_figures(where, temps)
    here = dc[corner["temp"]]

    where = sr.folder("force")
    sr.run(force_deck(codes[mid]), where, "force", minutes=5)
    rout, idd_force = force_figures(where)

    # predicted offset at lock: Iup (tau + tr) - Idn tr = Ibleed Tref, reset pulse tr about 0.4 ns
    offset = (here["ibl"] * TREF - (here["iup"] - here["idn"]) * 0.4e-9) / here["iup"]
    locks = {}
    for vlock in LOCK_V:
        where = sr.folder(f"lock_{tag(vlock)}")
        sr.run(lock_deck(codes[vlock], vlock, kvco[vlock], offset), where, "lock", minutes=10)
        locks[vlock] = lock_figures(where, vlock, kvco[vlock])
        offset = locks[mid]["offset"]            # the ends start from the middle's locked offset

    sr.figure("ref_spur_dbc", max(x["spur"] for x in locks.values()))
    for vlock, x in locks.items():
        sr.figure(f"ref_spur_{tag(vlock)}_dbc", x["spur"])
    for vlock in LOCK_V:
        sr.figure(f"kvco_{tag(vlock)}_mhz_v", kvco[vlock] / 1e6)
        sr.figure(f"icp_code_{tag(vlock)}", codes[vlock])
    sr.figure("icp_r2_v", here["iup"] * here["r2"])
    sr.figure("icp_r2_m40_v", dc[-40.0]["iup"] * dc[-40.0]["r2"])
    sr.figure("icp_r2_125_v", dc[125.0]["iup"] * dc[125.0]["r2"])
    # the same per unit of the code (Icp x R2 / (code + 1)): the bias's tracking alone, free of
    # the code's N / Kvco scaling, comparable across corners (Epicycle-Tx design review, R3)
    for name, temp in (("icp_r2_unit_mv", corner["temp"]), ("icp_r2_unit_m40_mv", -40.0),
                       ("icp_r2_unit_125_mv", 125.0)):
        sr.figure(name, 1e3 * dc[temp]["iup"] * dc[temp]["r2"] / (codes[mid] + 1))
    sr.figure("cp_window_err_pct", 100 * max(x["err"] for x in dc.values()))
    sr.figure("bleed_ratio", here["ibl"] / here["iup"])
    sr.figure("icp_ua", here["iup"] * 1e6)
    sr.figure("force_rout_vctrl_ohm", rout[0])
    sr.figure("force_rout_vc2_ohm", rout[1])
    sr.figure("vctrl_lock_v", locks[mid]["vc3"])
    sr.figure("phase_offset_ns", locks[mid]["offset"] * 1e9)
    sr.figure("dummy_err_mv", 1e3 * max(x["dum"] for x in locks.values()))
    sr.figure("pump_idd_ma", locks[mid]["idd"] * 1e3)
    sr.figure("pump_idd_force_ma", idd_force * 1e3)
    sr.figure("bias_idd33_ma", locks[mid]["idd33"] * 1e3)


if __name__ == "__main__":
    sr.main(body)
