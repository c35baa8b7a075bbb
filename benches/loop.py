# =============================================================================
# loop.py: loop_a bench, counts, divider delay and run A
# =============================================================================

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopcounts  # noqa: E402
from benches import loopmeasure as lm  # noqa: E402
from benches.loopcounts import bits, calibrate, stdcells, tails  # noqa: E402
from benches import measure  # noqa: E402
from benches import spicerun as sr  # noqa: E402
from benches.cosim import build as cosim  # noqa: E402
from benches import modelparams  # noqa: E402
from model import analysis  # noqa: E402
from model.loop import Loop  # noqa: E402

FREF        = loopcounts.FREF
TREF        = 1 / FREF
WORD        = loopcounts.WORD
NINT        = loopcounts.NINT
RATIO       = loopcounts.RATIO
TARGET      = loopcounts.TARGET
DELAY_MOD   = 25            # cell 1's mod-in pulse period in input cycles
DELAY_START = 20e-9         # cell 1 and level shifter settle from zero
DELAY_EDGES = 4             # fdiv edges measured
EARLY       = 4             # VCO cycles the behavioural divider sends fdiv ahead
FDIV_R      = 400.0         # fdiv driver, about the level shifter's output inverter
WIRE        = loopcounts.WIRE
MASH_START  = 2.5 * TREF    # MASH out of reset after two divider edges
RELEASE     = 100e-9        # force released on a falling reference edge from here
CANDIDATES  = 8             # reference cycles past RELEASE that the first pass records
RELEASE_GAP = 0.7e-9        # first divider edge after the release behind its reference edge
SETTLE      = 5e-6          # settling before the window (loop-run-a-settling.md)
WINDOW      = 250           # reference periods in the window: 2 us
PHASE_ERR   = 1e-9          # divider later than its locked place at release
OFFSET_LOCK = TREF / 4      # bleed's divider-minus-reference offset at lock
T_MAX       = 0.5e-9        # largest time step of run A
RELTOL      = 3e-4          # run A's relative tolerance: its phase holds to a fraction of a ps
RELEASE_GAP_MODEL = 20e-9   # the model takes over run A's state this long after the release


# -----------------------------------------------------------------------------
# Divider delay: oscillator edge to fdiv at the PFD
# -----------------------------------------------------------------------------

def delay_deck(c):
    vdd, vdd33 = c["vdd"], c["vdd33"]
    tvco = 1 / TARGET
    step = tvco / 50
    stop = DELAY_START + (DELAY_EDGES + 1.5) * DELAY_MOD * tvco
    # mod-in rises a quarter cycle into a clock-high phase and stays high two cycles
    first = DELAY_START + 0.25 * tvco
    return f"""* loop bench: divider delay through cell 1 and the level shifter
{sr.includes()}
{stdcells()}
vs33 vdd33 0 pwl(0 0 1n {vdd33})
vs vdd 0 pwl(0 0 1n {vdd})
ib1 vdd33 ib1 pwl(0 0 1n 50u)
binp inp 0 v = v(vdd33) * (1 - (0.15 - 0.15 * sin(2 * pi * {TARGET} * time)) / {vdd33})
binn inn 0 v = v(vdd33) * (1 - (0.15 + 0.15 * sin(2 * pi * {TARGET} * time)) / {vdd33})
vmi mi 0 pulse(0 1 {first:.6g} 20p 20p {2 * tvco - 20e-12:.6g} {DELAY_MOD * tvco:.6g})
bmip mip 0 v = v(vdd33) - 0.3 + 0.3 * v(mi)
bmin min 0 v = v(vdd33) - 0.3 * v(mi)
vm0 m0 0 0
vm1 m1 0 0
xc1 inp inn mip min m0p m0n fdp fdn o1p o1n ib1 vdd33 0 cml23
xls o1p o1n inp inn ck4 fdp fdn fdiv mo3 mi2p mi2n m0 m1 m0p m0n m1p m1n vdd33 vdd 0 lvlshift
vmo mo3 0 0
cw1 ck4 0 {WIRE}
cw2 mi2p 0 {WIRE}
cw3 mi2n 0 {WIRE}
* fdiv's loads: the PFD's divider input and the logic's clock
vrf ref 0 0
xpfd ref fdiv 0 up upb dn dnb vdd 0 pfd
cfd fdiv 0 {WIRE}
.control
tran {step:.4g} {stop:.6g} 0 {step:.4g} uic
wrdata delay.txt v(inp)-v(inn) v(fdp)-v(fdn) v(fdiv)
quit
.endc
.end
"""


def divider_delay(c, where):
    """Delay from the oscillator edge that releases cell 1's mod out to fdiv crossing vdd/2 at
    the PFD, and fdiv's 10 to 90 % rise time."""
    sr.run(delay_deck(c), where, "delay", minutes=15)
    t, (vin, vmod, fdiv) = sr.wrdata(where / "delay.txt", 3)
    vdd = c["vdd"]
    clock = np.sort(np.concatenate([measure.crossings(t, vin, 0.0, True), measure.crossings(t, vin, 0.0, False)]))
    mod = measure.crossings(t, vmod, 0.0)
    mod = mod[mod > DELAY_START]
    out = measure.crossings(t, fdiv, vdd / 2)
    if mod.size < DELAY_EDGES:
        raise sr.BenchError(f"cell 1's mod out rose {mod.size} times, not {DELAY_EDGES}")
    low = measure.crossings(t, fdiv, 0.1 * vdd)
    high = measure.crossings(t, fdiv, 0.9 * vdd)
    delays, rises = [], []
    for edge in mod[:DELAY_EDGES]:
        source = clock[clock < edge]
        after = out[out > edge]
        if source.size == 0 or after.size == 0 or after[0] - edge > 2e-9:
            raise sr.BenchError("fdiv did not follow cell 1's mod out")
        delays.append(after[0] - source[-1])
        rise_low, rise_high = low[low > source[-1]], high[high > source[-1]]
        if rise_low.size == 0 or rise_high.size == 0:
            raise sr.BenchError("fdiv's edge did not reach 90 % of vdd")
        rises.append(rise_high[0] - rise_low[0])
    return float(np.mean(delays)), float(np.mean(rises))


# -----------------------------------------------------------------------------
# Run A: settling on the behavioural oscillator and divider
# -----------------------------------------------------------------------------

def run_a_deck(c, cal, delay, rise, ref_delay, stop, release):
    vdd, vdd33 = c["vdd"], c["vdd33"]
    volts, freqs = lm.oscillator_table(cal["coeffs"])
    edge = rise / 0.8
    # the bridge's ramp and the driver's RC come before fdiv reaches vdd/2 at the PFD
    cosim_delay = delay + EARLY / TARGET - edge / 2 - np.log(2) * FDIV_R * (WIRE + 5e-15)
    if cosim_delay <= 0:
        raise sr.BenchError(f"divider delay {delay:.4g} s is shorter than its own edge")
    return f"""* loop bench run A: band {cal['band']}, pump code {cal['icp_code']}, force code {cal['vf_code']}
{sr.includes()}
{stdcells()}
vs33 vdd33 0 {vdd33}
vs vdd 0 {vdd}
ven en 0 {vdd}
{bits("vf", cal["vf_code"], 6, vdd)}
{bits("icp", cal["icp_code"], 6, vdd)}
vfe force_en 0 pwl(0 {vdd} {release:.6g} {vdd} {release + 100e-12:.6g} 0)
* the bleed runs into dum while forcing and moves onto vctrl at the release
vbl bleed_en 0 pwl(0 0 {release:.6g} 0 {release + 100e-12:.6g} {vdd})
vpr pfd_rst 0 pwl(0 {vdd} {release:.6g} {vdd} {release + 100e-12:.6g} 0)
xbias en vf0 vf1 vf2 vf3 vf4 vf5 iref itv it1 it2 itb vforce vdd33 vdd 0 bias
{tails(["itv", "it1", "it2", "itb"])}
* reference through 50 Ohm, 100 ps edges
vrefs refs 0 pulse(0 {vdd} {ref_delay:.6g} 100p 100p {TREF / 2 - 100e-12:.6g} {TREF:.6g})
rref refs ref 50
cref ref 0 {WIRE}
xpfd ref fdiv pfd_rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ref vctrl vg2 vg3 vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp
xlpf vctrl vg2 vg3 vc2 vc3 0 lpf
* the varactors' input on vc3, tank at its DC level
xtune vdd33 vdd33 vc3 vdd33 0 vco_tune
* behavioural oscillator: the fitted tuning curve of the chosen band
aosc vc3 vco osc
.model osc d_osc cntl_array=[{" ".join(f"{v:.4f}" for v in volts)}]
+ freq_array=[{" ".join(f"{f:.7e}" for f in freqs)}]
+ duty_cycle=0.5 init_phase=0
* behavioural divider, MASH and modulus encoder in one d_cosim model
vrst rstn 0 pwl(0 0 {MASH_START:.6g} 0 {MASH_START + 50e-12:.6g} {vdd})
alg_in [rstn] [rstnd] lg_a2d
.model lg_a2d adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
alg [vco rstnd] [fdivd] null lg_div
.model lg_div d_cosim simulation="ivlng" sim_args=["./loop_settle.vvp"] delay={cosim_delay:.6g}
alg_out [fdivd] [fdivs] lg_d2a
.model lg_d2a dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={edge:.4g} t_fall={edge:.4g}
rfd fdivs fdiv {FDIV_R}
cfd fdiv 0 {WIRE}
.option klu
.control
set xtrtol=7
* at 1e-3 the settled phase wandered by 2 ps at tt and 10 ps at slow (loop-run-a-slow-wander.md)
option reltol={RELTOL:g}
save v(ref) v(fdiv) v(vctrl) v(vc2) v(vc3)
tran 10p {stop:.6g} 0 {T_MAX:.4g}
rusage all
set filetype=binary
write runa.raw v(ref) v(fdiv) v(vctrl) v(vc2) v(vc3)
quit
.endc
.end
"""


def records(where):
    vco = np.loadtxt(where / "vco_edges.txt", ndmin=1) * 1e-9
    div = np.loadtxt(where / "div_edges.txt", ndmin=2)
    if vco.size < 2 or div.shape[0] < 2 or div.shape[1] != 3:
        raise sr.BenchError("the behavioural divider left no edge records")
    return vco, div[:, 0] * 1e-9, div[:, 1].astype(int), div[:, 2].astype(int)


def run_a(c, where, cal, delay, rise):
    """Two passes: the first, held in force to CANDIDATES cycles past RELEASE, finds the
    divider's edges with the MASH running; the second puts the reference ahead of them by the
    locked offset and PHASE_ERR, so the PFD pairs each reference edge with the divider edge
    after it, and releases on the first falling reference edge from RELEASE whose next divider
    edge lies at least RELEASE_GAP behind the reference edge that opens its cycle."""
    vdd = c["vdd"]
    cosim.build(where, "loop_settle", {"WORD": WORD, "NINT": NINT, "EARLY": EARLY})
    held = RELEASE + CANDIDATES * TREF
    sr.run(run_a_deck(c, cal, delay, rise, TREF / 2, held, 2 * held), where, "runa_edges", minutes=10)
    _, div, _, reset = records(where)
    w = sr.raw(where / "runa.raw")
    forced = measure.crossings(w["time"], w["v(fdiv)"], vdd / 2)
    np.savetxt(where / "fdiv_forced.txt", forced * 1e9, fmt="%.6f")
    steady = div[(reset == 1) & (div > RELEASE / 2) & (div < RELEASE)] + delay
    if steady.size < 3:
        raise sr.BenchError("too few divider edges under force in the first pass")
    place = np.angle(np.mean(np.exp(2j * np.pi * steady / TREF))) / (2 * np.pi) * TREF
    ref_delay = (place - OFFSET_LOCK - PHASE_ERR - 50e-12) % TREF

    # force, bleed and the PFD's reset released together on a falling reference edge, between
    # the divider's edge and the next reference edge; the divider's edges under force do not
    # depend on the reference, so the first pass's edges judge every candidate
    fall = ref_delay + TREF / 2
    first = fall + np.ceil((RELEASE - fall) / TREF) * TREF
    falls = first + np.arange(CANDIDATES - 1) * TREF
    rising = ref_delay + 50e-12 + np.arange(np.ceil(held / TREF) + 1) * TREF
    try:
        release, _ = lm.release_cycle(forced, rising, falls, RELEASE_GAP)
    except measure.MeasureError as err:
        raise sr.BenchError(f"run A, first pass: {err}") from None
    stop = RELEASE + SETTLE + (WINDOW + 2) * TREF
    sr.run(run_a_deck(c, cal, delay, rise, ref_delay, stop, release), where, "runa", minutes=60)
    w = sr.raw(where / "runa.raw")
    vco, div, length, reset = records(where)
    t = w["time"]
    ref_edges = measure.crossings(t, w["v(ref)"], vdd / 2)
    pfd_edges = measure.crossings(t, w["v(fdiv)"], vdd / 2)
    start = RELEASE + SETTLE
    try:
        margin = lm.release_margin(pfd_edges, ref_edges, release)
    except measure.MeasureError as err:
        raise sr.BenchError(f"run A, release: {err}") from None
    sr.figure("release_ns", release * 1e9)
    sr.figure("release_margin_ns", margin * 1e9)
    if margin < RELEASE_GAP:
        raise sr.BenchError(f"run A: the first divider edge after the release is {margin * 1e9:.3f} ns "
                            f"behind its reference edge, under {RELEASE_GAP * 1e9:.3g} ns or leading")
    try:
        error = lm.freq_error_ppm(vco, ref_edges, start, WINDOW, RATIO)
        t0, t1 = lm.reference_window(ref_edges, start, WINDOW)
        offset = lm.mean_offset(pfd_edges, ref_edges, t0, t1)
        arrival = lm.mean_offset(pfd_edges, div, div[-WINDOW], div[-2])
    except measure.MeasureError as err:
        raise sr.BenchError(f"run A: {err}") from None
    last = t >= t[-1] - TREF
    return {"freq_err_ppm": abs(error), "offset_ns": offset * 1e9, "div_delay_run_ns": arrival * 1e9,
            "mash_cycles": int(np.sum(reset == 1)),
            **{name: float(np.mean(w[f"v({name})"][last])) for name in ("vctrl", "vc2", "vc3")},
            "run": {"wave": w, "vco": vco, "bounds": div, "ref": ref_edges, "pfd": pfd_edges,
                    "release": release}}


# -----------------------------------------------------------------------------
# Model agreement: the loop model from run A's state after the release
# -----------------------------------------------------------------------------

def counts_between(vco, bounds):
    """VCO edges in each count, from one boundary (a VCO edge) to the next."""
    index = np.searchsorted(vco, bounds, side="left")
    if np.any(np.abs(vco[np.clip(index, 0, vco.size - 1)] - bounds) > 1e-13):
        raise sr.BenchError("a divider boundary that is not one of the oscillator's edges")
    return np.diff(index)


def paired_bounds(pfd, bounds, delay):
    """The boundary behind each fdiv edge at the PFD: the last one before it, within twice
    the divider's delay."""
    index = np.searchsorted(bounds, pfd, side="right") - 1
    if np.any(index < 0) or np.any(pfd - bounds[np.clip(index, 0, None)] > 2 * delay):
        raise sr.BenchError("an fdiv edge at the PFD without its divider boundary")
    if np.any(np.diff(index) != 1):
        raise sr.BenchError("fdiv edges at the PFD and divider boundaries do not pair one to one")
    return index


def model_agreement(c, where, cal, run):
    """step_error_pct: the model started from run A's filter voltages at the first moment after
    RELEASE_GAP_MODEL at which the PFD is idle, on the same reference edges and moduli, against
    run A's response to the same release."""
    params = modelparams.measure(c, where, vco_table={"levels": cal["levels"], "f": [cal["counts"]]})
    (where / "params.json").write_text(json.dumps(params, indent=1))
    vco, bounds, ref, pfd, release = (run[k] for k in ("vco", "bounds", "ref", "pfd", "release"))
    pfd = pfd[pfd > bounds[0]]
    index = paired_bounds(pfd, bounds, params["div_delay"])
    lengths = counts_between(vco, bounds)
    moduli = lengths[index[:-1]]
    pfd = pfd[:moduli.size + 1]
    try:
        run_a = analysis.response(ref, pfd, moduli, RATIO, release)
    except measure.MeasureError as err:
        raise sr.BenchError(f"run A's response: {err}") from None

    # the start: the first fdiv edge 20 ns after the release, once its pulses have ended
    first = int(np.searchsorted(pfd, release + RELEASE_GAP_MODEL))
    start = pfd[first] + params["pfd_reset"] + 0.2e-9
    bound = bounds[index[first]]
    after = vco[(vco > bound) & (vco <= start)]
    following = vco[vco > start]
    if following.size == 0:
        raise sr.BenchError("run A's oscillator record ends at the model's start")
    last = after[-1] if after.size else bound
    cycles = after.size + (start - last) / (following[0] - last)
    wave = run["wave"]
    nodes = {name: float(np.interp(start, wave["time"], wave[f"v({name})"])) for name in ("vctrl", "vc2", "vc3")}
    next_ref = ref[ref > start][0]

    loop = Loop(params, t0=start, ref_phase=-(next_ref - start) * FREF)
    loop.set(band=0, icp=cal["icp_code"], vf=cal["vf_code"], force=False, bleed=True, pfd_rst=False)
    loop.set_nodes(vtune=nodes["vc3"], **nodes)
    loop.set_count(cycles, int(lengths[index[first]]), released=release)
    ahead = iter(lengths[index[first] + 1:])
    stop = release + analysis.STEP_SPAN + (analysis.STEP_CYCLES + 3) * TREF
    while loop.t < stop:
        _, kind = loop.edge()
        if kind == "div":
            length = next(ahead, None)
            if length is None:
                raise sr.BenchError("run A's moduli end before the model's run")
            loop.set_modulus(int(length))
    record = loop.record

    # run A's edges up to the model's start, the model's after it
    ref_model = np.concatenate([ref[ref <= start], record["ref"]])
    pfd_model = np.concatenate([pfd[pfd <= start], record["div"]])
    moduli_model = np.concatenate([moduli[:np.count_nonzero(pfd <= start)], record["m"]])
    try:
        model = analysis.response(ref_model, pfd_model, moduli_model, RATIO, release)
        error = analysis.step_error_pct(run_a, model)
    except measure.MeasureError as err:
        raise sr.BenchError(f"model agreement: {err}") from None
    np.savetxt(where / "responses.txt", np.column_stack([run_a[0] * 1e6, run_a[1] * 1e6, model[1] * 1e6]),
               fmt="%.5f %.4f %.4f", header="time_after_release_us run_a_ppm model_ppm")
    return error, start - release


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    c = sr.corner()
    full = "--full" in sys.argv[1:]
    # the counts and the delay deck are independent: two ngspice runs at once
    with ThreadPoolExecutor(2) as pool:
        counting = pool.submit(calibrate, c, sr.folder("counts"))
        timing = pool.submit(divider_delay, c, sr.folder("delay"))
        cal = counting.result()
        delay, rise = timing.result()
    end = run_a(c, sr.folder("run_a"), cal, delay, rise)

    sr.figure("run_a_freq_err_ppm" if full else "freq_err_ppm", end["freq_err_ppm"])
    sr.figure("band", cal["band"])
    sr.figure("kvco_mhz_v", cal["kvco"] / 1e6)
    sr.figure("icp_code", cal["icp_code"])
    sr.figure("vf_code", cal["vf_code"])
    sr.figure("vlock_v", cal["vlock"])
    sr.figure("div_delay_ns", delay * 1e9)
    sr.figure("div_delay_run_ns", end["div_delay_run_ns"])
    sr.figure("offset_ns", end["offset_ns"])
    sr.figure("vctrl_end_v", end["vctrl"])
    sr.figure("vc3_end_v", end["vc3"])
    sr.figure("mash_cycles", end["mash_cycles"])

    # the model against run A's release
    if not full:
        error, handover = model_agreement(c, sr.folder("model"), cal, end["run"])
        sr.figure("model_start_ns", handover * 1e9)
        sr.figure("step_error_pct", error)


    # make loop-full: the whole transistor loop from run A's end state
    if full:
        from benches import loop_b

        start = dict(band=cal["band"], icp_code=cal["icp_code"], vf_code=cal["vf_code"],
                     vctrl=end["vctrl"], vc2=end["vc2"], vc3=end["vc3"], offset_ns=end["offset_ns"],
                     mash_cycles=end["mash_cycles"], word=WORD, nint=NINT)
        loop_b.run_full(c, sr.folder("full"), start)


if __name__ == "__main__":
    sr.main(main)
