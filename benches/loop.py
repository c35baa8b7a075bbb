"""The loop bench: the corner's whole transistor loop, started near lock.

Deck: spice/pll.sp (every leaf block in transistors) with the logic's MASH 2-1-1 and modulus
encoder (rtl/, with its M register) run by d_cosim through Icarus on clk_div = fdiv, bridge
delays set (0.5 ns from the clk_div edge to M, the logic's clock-to-output), a 125 MHz
reference and the serializer's load (150 fF a side). Epicycle-Tx architecture, sections
Rows and "Corners and run time": at most 6 us at 50 steps a VCO cycle.

Started near lock, as the logic will start it (its band search and calibration are not built
yet, so the bench does their arithmetic): the oscillator with its real loads is counted at
vctrl 0.6 V in a binary search of the band and a nearest-band step, then at 0.35 and 0.85 V;
the lock voltage comes from the parabola through the three counts and two secant steps; the
pump code scales with N / Kvco at that voltage. The filter starts at the lock voltage. A
first short run, the reference held low, finds the divider's first edge; the reference's
first edge is put 2 ns before it, the bleed's offset, and the MASH leaves reset after the
divider's second edge.

Figures (Epicycle-Tx architecture, section Rows):
  freq_err_ppm    VCO cycles counted from the oscillator's own interpolated zero crossings
                  between two reference edges 2 us apart (the run's last 250 reference
                  cycles), against the moduli the logic commanded over those cycles less
                  their MASH residue sum(M - r), i.e. against 250 r; a divider that miscounts
                  moves the VCO and shows here although its edges track the reference (R10).
  div_miscounts   output cycles in that window whose VCO cycle count differs from the modulus
                  the logic held for that cycle (one output cycle of latency).
  power_mw        both supplies of the analog loop, averaged over the window (the logic runs
                  in d_cosim and is not in this figure).
  npn_vce_max_v, npn_veb_max_v  largest Vce and reverse Veb of any npn13G2 over the run
                  (power-up and disable are the powerup bench's).
  band, vlock_v, kvco_mhz_v, icp_code, vctrl_end_v, phase_offset_ns  what the bench chose
                  and where the loop settled.

For bring-up only, EPICYCLE_BEHAVIOURAL=vco,pfd,cp,lpf,bias,buf puts the models of
benches/behavioural/ in place of those blocks; the bench then also prints behavioural_blocks
(their count), so its figures cannot pass for the transistor loop's.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches import spicerun as sr  # noqa: E402
from benches.cosim import build as cosim  # noqa: E402

FREF = 125e6
TREF = 1 / FREF
WORD = 3172232            # the specification's test word: x = 0.18908
NINT = 25
RATIO = NINT + WORD / 2**24
STEPS = 50                # time steps a VCO cycle
T_STOP = float(os.environ.get("EPICYCLE_LOOP_US", "2.6")) * 1e-6  # at most 6 us
WINDOW = 250              # reference cycles in the frequency window: 2 us
OFFSET = TREF / 4         # the bleed's phase offset: ref leads by Tref/4 = 2 ns
T_OPEN = 0.3e-6           # the filter is released here, after bias and oscillator start-up
BEHAVIOURAL = ("vco", "pfd", "cp", "lpf", "bias", "buf")
ICP_NOMINAL = 190e-6      # Epicycle-Tx architecture, "Loop, nominal": at Kvco 100 MHz/V, N 25
KVCO_NOMINAL = 100e6
PLL_PORTS = ("ref m0 m1 m2 m3 m4 m5 fdiv b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 icp4 icp5 "
             "bleed_en force_en en cnt_en q0 q1 q2 clkp clkn vdd33 vdd33d vdd vddd 0")
LEVELS = ("spice/divider.sp", "spice/pll.sp")


def behavioural():
    chosen = [b for b in os.environ.get("EPICYCLE_BEHAVIOURAL", "").split(",") if b]
    unknown = [b for b in chosen if b not in BEHAVIOURAL]
    if unknown:
        raise sr.BenchError(f"no behavioural model of {unknown}")
    return chosen


def head(chosen):
    """Behavioural models first (ngspice keeps a subcircuit's first definition), then the
    corner, the leaf blocks and the levels above them."""
    root = sr.ROOT / "benches/behavioural"
    return "\n".join([f'.include "{root / (b + ".sp")}"' for b in chosen] + [sr.includes(*LEVELS)])


def bits(value, n, vdd):
    return [vdd if value >> k & 1 else 0.0 for k in range(n)]


def sources(name, value, n, vdd):
    return "\n".join(f"v{name}{k} {name}{k} 0 {level}" for k, level in enumerate(bits(value, n, vdd)))


# ---- the oscillator's counts, as the band search and calibration will take them ----------

def vco_frequency(band, vctrl, chosen, c, where):
    """Frequency at one band and control voltage: the VCO with its real loads (cell 1 of the
    divider, the buffer into 150 fF a side), 60 ns, counted over the last 30 ns."""
    if "vco" in chosen:
        return 2.8e9 + 20e6 * band + 100e6 * (vctrl - 0.6)
    vdd, vdd33 = c["vdd"], c["vdd33"]
    tstop, step = 60e-9, 1 / 3.2e9 / STEPS
    deck = f"""* oscillator count for the loop bench: band {band}, vctrl {vctrl:.5f}
{head(chosen)}
vs33 vdd33 0 {vdd33}
vc vctrl 0 {vctrl:.6f}
ven en 0 {vdd}
{sources("b", band, 5, vdd)}
ib vdd33 ibias 50u
ibb vdd33 ibiasb 50u
xvco outp outn vctrl b0 b1 b2 b3 b4 en vbias ibias vdd33 0 vco
xbuf outp outn bp bn ibiasb vdd33 0 buf
cb1 bp 0 150f
cb2 bn 0 150f
* cell 1 of the divider, dividing by 2: powered up over 0.5 ns (its latches leave the
* operating point without a solution), its clock switched onto the oscillator at 0.6 ns
vs33c vdd33c 0 pwl(0 0 0.5n {vdd33})
ib1 vdd33c ibias1 pwl(0 0 0.5n 50u)
bmip mi_p 0 v = v(vdd33c) - 0.3
bmin mi_n 0 v = v(vdd33c)
bpp p_p 0 v = v(vdd33c) - 0.3
bpn p_n 0 v = v(vdd33c)
vsw sw 0 pwl(0 0 0.6n 0 0.65n 1)
.model swck sw vt=0.5 vh=0.1 ron=1 roff=1e12
sckp outp ckp1 sw 0 swck
sckn outn ckn1 sw 0 swck
xc1 ckp1 ckn1 mi_p mi_n p_p p_n mo_p mo_n o_p o_n ibias1 vdd33c 0 cml23
ikick 0 xvco.tp pulse(0 1m 0.1n 10p 10p 50p 1)
.control
save v(outp) v(outn)
tran {step:.4g} {tstop} 0 {step:.4g}
wrdata osc.txt v(outp)-v(outn)
.endc
.end
"""
    sr.run(deck, where, "osc")
    t, (v,) = sr.wrdata(where / "osc.txt", 1)
    return measure.frequency(t, v, tstop / 2, tstop)


def choose_band(chosen, c, where):
    target = RATIO * FREF
    f = {}

    def at(band, v):
        key = (band, round(v, 6))
        if key not in f:
            f[key] = vco_frequency(band, v, chosen, c, where)
        return f[key]

    lo, hi = 0, 31
    while lo < hi:                       # binary search at 0.6 V: the highest band not above
        mid = (lo + hi + 1) // 2
        if at(mid, 0.6) <= target:
            lo = mid
        else:
            hi = mid - 1
    band = lo
    if band < 31 and abs(at(band + 1, 0.6) - target) < abs(at(band, 0.6) - target):
        band += 1                        # the nearest band (R2)
    v = np.array([0.35, 0.6, 0.85])
    fv = np.array([at(band, x) for x in v])
    a2, a1, a0 = np.polyfit(v, fv, 2)
    roots = np.roots([a2, a1, a0 - target])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise sr.BenchError(f"band {band} does not reach {target / 1e9:.5f} GHz")
    vlock = float(roots[np.argmin(abs(roots - 0.6))])
    kvco = 2 * a2 * vlock + a1
    for _ in range(2):                   # secant steps on the lock voltage
        vlock += (target - at(band, vlock)) / kvco
    return band, vlock, kvco, fv


# ---- the whole loop ---------------------------------------------------------------------

def loop_deck(chosen, c, band, vlock, code, vvp, t_stop, ref_delay, measures="", saves=""):
    vdd, vdd33 = c["vdd"], c["vdd33"]
    step = 1 / (RATIO * FREF) / STEPS
    ref = f"vref ref 0 pulse(0 {vdd} {ref_delay - 25e-12:.6g} 50p 50p {TREF / 2 - 50e-12:.6g} {TREF:.6g})"
    release = T_OPEN - 4 * TREF
    return f"""* Epicycle-Tx whole loop, corner {c['name']}: band {band}, code {code}, start at {vlock:.5f} V
{head(chosen)}
* every supply rises over 0.5 ns from 0, as at power-up (the divider's latches leave
* ngspice's operating point without a solution, and a divider powered after the oscillator
* forward-biases its clock followers)
vs33 vdd33 0 pwl(0 0 0.5n {vdd33})
vs33d vdd33d 0 pwl(0 0 0.5n {vdd33})
vsd vddd 0 pwl(0 0 0.5n {vdd})
vs vdd 0 pwl(0 0 0.5n {vdd})
{ref}
{sources("b", band, 5, vdd)}
{sources("icp", code, 6, vdd)}
vbl bleed_en 0 {vdd}
vfo force_en 0 0
ven en 0 {vdd}
vce cnt_en 0 0
vrst rstn 0 pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {vdd})
ikick 0 xpll.xvco.tp pulse(0 1m 1n 10p 10p 50p 1)
xpll {PLL_PORTS} pll
cl1 clkp 0 150f
cl2 clkn 0 150f
* the logic: MASH 2-1-1 and the modulus encoder with its M register, on clk_div = fdiv
alg_in [fdiv rstn] [fdivd rstnd] lg_a2d
.model lg_a2d adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
alg [fdivd rstnd] [n5 n4 n3 n2 n1 n0] null lg_mash
.model lg_mash d_cosim simulation="ivlng" sim_args=["./{vvp}"] delay=0.5e-9
alg_out [n0 n1 n2 n3 n4 n5] [m0 m1 m2 m3 m4 m5] lg_d2a
.model lg_d2a dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
* the filter is held at the lock voltage through switches until the bias and the oscillator
* have started (an .ic on these nodes leaves ngspice's operating point without a solution)
vpre pre 0 {vlock:.6f}
vpc pc 0 pwl(0 1 {T_OPEN:.6g} 1 {T_OPEN + 50e-12:.6g} 0)
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e13
spre1 pre xpll.vctrl pc 0 swpre
spre2 pre xpll.vc2 pc 0 swpre
spre3 pre xpll.vc3 pc 0 swpre
.control
save v(xpll.vcop) v(xpll.vcon) v(ref) v(fdiv) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(xpll.vc3) i(vs33) i(vs33d) i(vs) i(vsd) {saves}
tran {step:.4g} {t_stop:.6g} 0 {step:.4g}
set filetype=binary
write loop.raw v(xpll.vcop) v(xpll.vcon) v(ref) v(fdiv) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(xpll.vc3)
{measures}
.endc
.end
"""


def npn_checks(chosen, ports_line):
    """The .meas lines of every npn13G2's Vce and reverse Veb in the pll, and their count."""
    texts = [(sr.ROOT / "benches/behavioural" / f"{b}.sp").read_text() for b in chosen]
    texts += [Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text()]
    texts += [(sr.ROOT / level).read_text() for level in LEVELS]
    npn = sr.npn_terminals(sr.subcircuits(*texts), [["xpll", *ports_line.split(), "pll"]])
    return sr.npn_measures(npn), sr.npn_saves(npn), len(npn)


def main():
    c = sr.corner()
    chosen = behavioural()
    vdd = c["vdd"]
    where = sr.folder("loop")

    band, vlock, kvco, fv = choose_band(chosen, c, where)
    code = min(max(int(round(ICP_NOMINAL * (KVCO_NOMINAL / kvco) / 12.5e-6)) - 1, 0), 63)
    vvp = cosim.build(where, "loop_mash", {"WORD": WORD, "NINT": NINT}).name
    checks, saves, count = npn_checks(chosen, PLL_PORTS)

    # a first run to the release finds the divider's edges; the filter is held until then, so
    # the reference's phase does not move them
    tvco = 1 / (RATIO * FREF)
    sr.run(loop_deck(chosen, c, band, vlock, code, vvp, T_OPEN, 2e-9), where, "first_edges")
    w = sr.raw(where / "loop.raw")
    edges = measure.crossings(w["time"], w["v(fdiv)"], vdd / 2)
    edges = edges[edges > T_OPEN - 4 * TREF - 0.1 * TREF]
    if edges.size < 3:
        raise sr.BenchError(f"the divider gave {edges.size} edges in the 32 ns before the release")
    # the MASH leaves reset 4 reference cycles before the release; after it the divider's mean
    # period is r Tvco = Tref: the reference leads the grid through its last reset edge by 2 ns
    grid = edges[-1] + NINT * tvco
    ref_delay = (grid - OFFSET) % TREF

    # the locked run
    avg = (f"meas tran i33d avg i(vs33d) from={T_STOP - 2e-6:.6g} to={T_STOP:.6g}\n"
           f"meas tran i33 avg i(vs33) from={T_STOP - 2e-6:.6g} to={T_STOP:.6g}\n"
           f"meas tran i12d avg i(vsd) from={T_STOP - 2e-6:.6g} to={T_STOP:.6g}\n"
           f"meas tran i12 avg i(vs) from={T_STOP - 2e-6:.6g} to={T_STOP:.6g}\n")
    deck = loop_deck(chosen, c, band, vlock, code, vvp, T_STOP, ref_delay, avg + checks, saves)
    found = sr.measures(sr.run(deck, where, "loop", minutes=240))
    vce_run, veb_run = sr.npn_peaks(found, count) if count else (None, None)
    w = sr.raw(where / "loop.raw")

    t = w["time"]
    vco_edges = measure.crossings(t, w["v(xpll.vcop)"] - w["v(xpll.vcon)"], 0.0)
    ref_edges = measure.crossings(t, w["v(ref)"], vdd / 2)
    div_edges = measure.crossings(t, w["v(fdiv)"], vdd / 2)
    freq_err_ppm = measure.freq_error_ppm(vco_edges, ref_edges, WINDOW, RATIO)
    t0, t1 = ref_edges[-WINDOW - 1], ref_edges[-1]

    # moduli the logic held, read 2 ns after each fdiv edge; cycle k counts the one held at k-1
    held = sum((np.interp(div_edges + 2e-9, t, w[f"v(m{k})"]) > vdd / 2).astype(int) << k for k in range(6))
    pairs = [(k, a, b) for k, (a, b) in enumerate(zip(div_edges[:-1], div_edges[1:])) if k >= 1 and t0 <= a and b <= t1]
    counts = np.array([measure.cycles_between(vco_edges, a, b) for _, a, b in pairs])
    want = np.array([held[k - 1] for k, _, _ in pairs])
    div_miscounts = int(np.sum(np.abs(counts - want) > 0.5))

    late = [np.min(np.abs(div_edges - r)) for r in ref_edges[-WINDOW:]]
    power_mw = ((abs(found["i33"]) + abs(found["i33d"])) * c["vdd33"] + (abs(found["i12"]) + abs(found["i12d"])) * vdd) * 1e3

    sr.figure("freq_err_ppm", freq_err_ppm)
    sr.figure("div_miscounts", div_miscounts)
    sr.figure("power_mw", power_mw)
    if count:
        sr.figure("npn_vce_max_v", vce_run)
        sr.figure("npn_veb_max_v", veb_run)
    sr.figure("loop_us", T_STOP * 1e6)
    sr.figure("band", band)
    sr.figure("vlock_v", vlock)
    sr.figure("kvco_mhz_v", kvco / 1e6)
    sr.figure("icp_code", code)
    sr.figure("vctrl_end_v", float(np.mean(w["v(xpll.vc3)"][t > t0])))
    sr.figure("phase_offset_ns", float(np.mean(late)) * 1e9)
    if chosen:
        sr.figure("behavioural_blocks", len(chosen))


if __name__ == "__main__":
    sr.main(main)
