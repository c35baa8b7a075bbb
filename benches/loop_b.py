# ==============================================================================
# loop_b.py: run B, ten reference cycles on transistors
# ==============================================================================

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider  # noqa: E402
from benches import loopcounts  # noqa: E402
from benches import measure  # noqa: E402
from benches import spicerun as sr  # noqa: E402
from benches.cosim import build as cosim  # noqa: E402

# ---- constants ---------------------------------------------------------------

FREF        = 125e6
TREF        = 1 / FREF
STEPS       = 50                 # time steps a VCO cycle
CYCLES      = 10                 # measured reference cycles
SETTLE      = 18e-9              # oscillator and divider settled, two fdiv edges at slow
PASS1_PAST  = 2e-9               # pass 1 runs this far past SETTLE
REF_START   = 1e-9               # earliest reference edge
EDGE        = 100e-12            # reference edge time, through 50 Ohm
SAMPLE      = 0.3e-9             # charge sampled this long before each reference edge
RELEASE     = 5.5 * TREF         # force and PFD reset released, bleed steered to vctrl, on the falling reference edge this far before the first measured edge
RELEASE_MIN = 0.7e-9             # first divider edge after the release behind its reference edge, twice the PFD's reset path at slow
RELEASE_GUARD = 0.1e-9         # added to RELEASE_MIN when the release is chosen from pass 1's edges
TAIL        = 3e-9               # run on past the last divider edge
FIRST_MAX   = 0.2e-9             # first cycle against the predicted phase
SPAN_MIN    = 1.0e-9             # divider-minus-reference span of the ten cycles
SPAN_WANTED = 1.1e-9             # commanded span sought when choosing the ten cycles
CANDIDATES  = 5                  # later first edges tried for a wider span
MASH_FROM   = 1000               # the MASH's start count is the first from here ...
FIRST_EDGES = range(4, 13)       # ... whose ten cycles from each of these divider edges span SPAN_WANTED
PFD_LEAD    = 2e-9               # reference ahead of the divider in the PFD's own deck
PFD_CYCLES  = 3                  # reference cycles of that deck; the last two are read
RATIO_MIN, RATIO_MAX = 0.75, 1.33
UNIT                 = 4         # iref / UNIT is the pump's current a code step
# The fit's rms residual may reach the level that gives its slope a standard error of 8 % of
# the design current, so a ratio of 1 stays inside the 0.75 to 1.33 window at three sigma.
SLOPE_ERROR_MAX      = 0.08
TEMP_STEP   = 7                  # C a point of the operating point's temperature sweep
LEVELS = ("spice/divider.sp", "spice/pll.sp")
PLL_PORTS = ("ref m0 m1 m2 m3 m4 m5 fdiv b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 icp4 icp5 "
             "vf0 vf1 vf2 vf3 vf4 vf5 bleed_en force_en pfd_rst en cnt_en q0 q1 q2 q3 q4 clkp clkn "
             "vdd33 vdd33d vdd vddd 0")
SUPPLIES = (("vs33", "vdd33"), ("vs33d", "vdd33"), ("vs", "vdd"), ("vsd", "vdd"))
NODES = ("v(xpll.vcop)", "v(xpll.vcon)", "v(ref)", "v(fdiv)", "v(xpll.vctrl)", "v(xpll.vg3)",
         "v(xpll.vc2)", "v(xpll.vc3)") + tuple(f"v(m{k})" for k in range(6))


# ---- measurements on the records ---------------------------------------------

def residue(word, nint, first, count, cycles):
    """Divider-minus-reference time that the MASH commands at divider edges first ..
    first + count - 1, in VCO periods, against its mean over the edges up to its start count
    `cycles`. Edge n loads the modulus m[n]; the cycle from edge n to n + 1 counts m[n - 1]."""
    ratio = nint + word / 2**24
    last = max(first + count, cycles + 1)
    m = cosim.model(word, nint, last + 1).astype(float)
    phase = np.concatenate(([0.0, 0.0], np.cumsum(m - ratio)))[:last + 1]
    return phase[first:first + count] - phase[2:cycles + 1].mean()


def mash_start(word, nint):
    """The MASH's start count: the first from MASH_FROM at which the ten cycles opened by each
    of the divider edges FIRST_EDGES span at least SPAN_WANTED."""
    tvco = TREF / (nint + word / 2**24)
    for count in range(MASH_FROM, MASH_FROM + 2000):
        spans = [np.ptp(residue(word, nint, count + 1 + k, CYCLES, count)) * tvco for k in FIRST_EDGES]
        if min(spans) >= SPAN_WANTED:
            return count
    raise sr.BenchError(f"no MASH start count from {MASH_FROM} spans {SPAN_WANTED * 1e9:g} ns at "
                        f"every divider edge {FIRST_EDGES.start} to {FIRST_EDGES.stop - 1}")


def cycle_charges(t, vctrl, vg3, vc2, vc3, samples, c1, c2, r3):
    """Net charge into the filter between consecutive sample times: C1 and C2 from their
    node voltages, the last node (C3, the oscillator's input, wires) from R3's current, which
    flows from vg3 only while the transfer switch is closed."""
    t = np.asarray(t, float)
    samples = np.asarray(samples, float)
    if len(t) < 2 or len(samples) < 2 or samples[0] < t[0] or samples[-1] > t[-1]:
        raise measure.MeasureError("the record does not cover the sample times")
    if np.any(np.diff(samples) <= 0):
        raise measure.MeasureError("sample times out of order")
    for v in (vctrl, vg3, vc2, vc3):
        if len(v) != len(t) or not np.all(np.isfinite(v)):
            raise measure.MeasureError("a filter node's record is short or not finite")
    v1, v2 = np.interp(samples, t, vctrl), np.interp(samples, t, vc2)
    current = (np.asarray(vg3, float) - np.asarray(vc3, float)) / r3
    through = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    q3 = np.interp(samples, t, through)
    return c1 * np.diff(v1) + c2 * np.diff(v2) + np.diff(q3)


def correction_fit(phase, charge, code, iref):
    """Least-squares fit of each cycle's net charge to slope x divider-minus-reference time +
    offset + drift x cycle index. Returns the slope over the code's design current
    (code + 1) x iref / 4, the fit's rms residual, the residual that would give the slope a
    standard error of SLOPE_ERROR_MAX of the design current, and the drift (C a cycle)."""
    phase = np.asarray(phase, float)
    charge = np.asarray(charge, float)
    if phase.ndim != 1 or phase.size != charge.size or phase.size < 5:
        raise measure.MeasureError("a fit needs at least five cycles of phase and charge")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge))):
        raise measure.MeasureError("phase or charge not finite")
    if not (np.isfinite(iref) and iref > 0 and 0 <= code <= 63):
        raise measure.MeasureError(f"no design current for code {code!r}, iref {iref!r}")
    index = np.arange(phase.size, dtype=float)
    basis = np.column_stack([phase / TREF, np.ones_like(phase), index / phase.size])
    if np.linalg.matrix_rank(basis) < 3:
        raise measure.MeasureError("the cycles' phases follow their index: no slope apart from a drift")
    coeffs, _, _, _ = np.linalg.lstsq(basis, charge, rcond=None)
    residual = charge - basis @ coeffs
    rms = float(np.sqrt(np.mean(residual**2)))
    design = (code + 1) * iref / UNIT
    slope = coeffs[0] / TREF
    spread = np.linalg.inv(basis.T @ basis)[0, 0] / TREF**2
    bound = SLOPE_ERROR_MAX * design / np.sqrt(spread * phase.size / (phase.size - 3))
    return {"ratio": slope / design, "rms": rms, "bound": float(bound), "drift": coeffs[2] / phase.size,
            "slope": slope}


def correction_ratio(phase, charge, code, iref):
    """correction_fit's ratio; a fit whose rms residual is over its bound fails."""
    fit = correction_fit(phase, charge, code, iref)
    if fit["rms"] > fit["bound"]:
        raise measure.MeasureError(f"the charge fit's rms residual {fit['rms'] * 1e15:.1f} fC is over "
                                   f"its bound {fit['bound'] * 1e15:.1f} fC")
    return fit["ratio"]


def count_errors(vco_edges, div_edges, moduli):
    """Output cycles whose VCO cycle count, between consecutive divider edges, differs from
    the modulus commanded for it (moduli[k] for the cycle from div_edges[k])."""
    moduli = np.asarray(moduli)
    if len(moduli) != len(div_edges) - 1:
        raise measure.MeasureError(f"{len(moduli)} moduli for {len(div_edges) - 1} cycles")
    counts, _ = measure.cycle_counts(vco_edges, div_edges)
    return int(np.sum(counts != moduli))


def held_moduli(t, bits, times, vdd):
    """M[5:0] read from the six bit records at the given times; a bit between the rails fails."""
    levels = np.array([np.interp(times, t, b) for b in bits])
    if np.any((levels > 0.1 * vdd) & (levels < 0.9 * vdd)):
        raise measure.MeasureError("an M bit is between levels where it is read")
    return ((levels > vdd / 2) * (1 << np.arange(len(bits)))[:, None]).sum(axis=0)


def release_margin(ref_edges, div_edges, release):
    """The first divider edge after the release less the reference edge that opens its cycle,
    the last reference edge between the release and it. A divider edge that comes before any
    reference edge after the release leads: its margin is negative, against the first one."""
    ref_edges = np.asarray(ref_edges, float)
    div_edges = np.asarray(div_edges, float)
    for edges in (ref_edges, div_edges):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError("edge times not finite or not in order")
    div_after = div_edges[div_edges > release]
    ref_after = ref_edges[ref_edges > release]
    if div_after.size == 0 or ref_after.size == 0:
        raise measure.MeasureError("the record ends before a divider and a reference edge after the release")
    edge = div_after[0]
    opening = ref_after[ref_after <= edge]
    if opening.size:
        return float(edge - opening[-1])
    return float(edge - ref_after[0])


def lead_times(ref_edges, div_edges):
    """For each divider edge, the time since the last reference edge before it."""
    ref_edges = np.asarray(ref_edges, float)
    k = np.searchsorted(ref_edges, div_edges) - 1
    if np.any(k < 0):
        raise measure.MeasureError("a divider edge with no reference edge before it")
    return np.asarray(div_edges) - ref_edges[k], k


# ---- decks -------------------------------------------------------------------

def bits(name, value, n, vdd):
    return "\n".join(f"v{name}{k} {name}{k} 0 {vdd if value >> k & 1 else 0}" for k in range(n))


def pll_deck(c, start, vvp, guess, t_stop, reference, release, ff, measures="", saves=""):
    vdd, vdd33 = c["vdd"], c["vdd33"]
    mbits = "\n".join(f"rm{k} md{k} m{k} {ff['rout']:.4g}\ncwm{k} m{k} 0 {divider.C_M_WIRE:.4g}"
                      for k in range(6))
    step = TREF / (start["nint"] + start["word"] / 2**24) / STEPS
    ref = "vref refs 0 0"
    if reference is not None:
        ref = (f"vref refs 0 pulse(0 {vdd} {reference - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} "
               f"{TREF / 2 - EDGE:.6g} {TREF:.6g})")
    if release is None:
        force = f"vfo force_en 0 {vdd}\nvpr pfd_rst 0 {vdd}\nvbl bleed_en 0 0"
    else:
        held = f"pwl(0 {vdd} {release:.6g} {vdd} {release + EDGE:.6g} 0)"
        force = (f"vfo force_en 0 {held}\nvpr pfd_rst 0 {held}\n"
                 f"vbl bleed_en 0 pwl(0 0 {release:.6g} 0 {release + EDGE:.6g} {vdd})")
    vectors = " ".join(NODES + tuple(f"i({s})" for s, _ in SUPPLIES))
    return f"""* loop_b: run B on the whole transistor loop, corner {c['name']}
{sr.includes(*LEVELS)}

* supplies, all up at the operating point
vs33  vdd33  0 {vdd33}
vs    vdd    0 {vdd}
vs33d vdd33d 0 {vdd33}
vsd   vddd   0 {vdd}

* reference through 50 Ohm
{ref}
rref refs ref 50

* controls
{bits("b", start["band"], 5, vdd)}
{bits("icp", start["icp_code"], 6, vdd)}
{bits("vf", start["vf_code"], 6, vdd)}
{force}
ven en 0 {vdd}
vce cnt_en 0 0

* start-up kick into the tank
ikick 0 xpll.xvco.tp pulse(0 1m 1n 10p 10p 50p 1)

xpll {PLL_PORTS} pll
cl1 clkp 0 150f
cl2 clkn 0 150f

* operating point at the corner, from the sweep of its own deck
{guess}

* MASH and encoder on clk_div = fdiv, M delayed by the kit flip-flop's clock to output
alg_in [fdiv] [fdivd] lg_a2d
.model lg_a2d adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
alg [fdivd] [n5 n4 n3 n2 n1 n0] null lg_mash
.model lg_mash d_cosim simulation="ivlng" sim_args=["./{vvp}"] delay={ff['delay']:.4g}
alg_out [n0 n1 n2 n3 n4 n5] [md0 md1 md2 md3 md4 md5] lg_d2a
.model lg_d2a dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p

* M bits through the flip-flop's output resistance and the wire to the divider
{mbits}

.control
set xtrtol=7
save {vectors} {saves}
tran {step:.4g} {t_stop:.6g} 0 {step:.4g}
set filetype=binary
write loop_b.raw {vectors}
{measures}
.endc
.end
"""


def divider_guess(c, where):
    """{node: voltage} of the divider at the loop deck's operating point: ngspice finds no
    operating point of a powered CML cell from its own start, so the divider alone is powered
    up from 0 V with its clock held at the oscillator's output level and M at 0, as the loop
    deck holds them, and its state at 3 ns is taken."""
    vdd, vdd33 = c["vdd"], c["vdd33"]
    deck = f"""* loop_b: the divider powered up from 0 V, clock held
{sr.includes(LEVELS[0])}
.subckt guess m0 m1 m2 m3 m4 m5 fdiv cnt_en q0 q1 q2 q3 q4 vdd33d vddd vss
xdiv vcop vcon m0 m1 m2 m3 m4 m5 fdiv ck4 cnt_en q0 q1 q2 q3 q4 itail_c1 itail_c2 vdd33d vddd vss divider
vcp  vcop     vss pwl(0 0 0.5n {vdd33 - 0.15})
vcn  vcon     vss pwl(0 0 0.5n {vdd33 - 0.15})
iic1 vdd33d itail_c1 pwl(0 0 0.5n 50u)
iic2 vdd33d itail_c2 pwl(0 0 0.5n 50u)
.ends guess
vs33d vdd33d 0 pwl(0 0 0.5n {vdd33})
vsd   vddd   0 pwl(0 0 0.5n {vdd})
vce   cnt_en 0 0
{chr(10).join(f"vm{k} m{k} 0 0" for k in range(6))}
xpll m0 m1 m2 m3 m4 m5 fdiv cnt_en q0 q1 q2 q3 q4 vdd33d vddd 0 guess
.control
set filetype=binary
tran 5p 3n 0 5p uic
write guess.raw all
.endc
.end
"""
    sr.run(deck, where, "guess")
    found = sr.raw(Path(where) / "guess.raw")
    held = {"vdd33d", "vddd", "cnt_en", "xpll.vcop", "xpll.vcon"} | {f"m{k}" for k in range(6)}
    nodes = {}
    for name, values in found.items():
        if name.startswith("v(") and "#" not in name:
            node = name[2:-1]
            if node not in held and (node.startswith("xpll.") or node in ("fdiv", "q0", "q1", "q2", "q3", "q4")):
                nodes[node] = float(values[-1])
    if not any(n.startswith("xpll.xdiv.") for n in nodes):
        raise sr.BenchError("the divider's power-up deck gave no node of the divider")
    return nodes


def pfd_guess(c, where, fdiv):
    """{node: voltage} of the PFD held cleared by rst with the reference low and its divider
    input at `fdiv`, as the loop deck starts: the PFD alone powered up from 0 V and run 3 ns."""
    vdd = c["vdd"]
    deck = f"""* loop_b: the PFD powered up from 0 V, held cleared
{sr.includes()}
.subckt guess ref fdiv pfd_rst vdd vss
xpfd ref fdiv pfd_rst up upb dn dnb vdd vss pfd
.ends guess
vsd  vdd     0 pwl(0 0 0.5n {vdd})
vrf  ref     0 0
vdv  fdiv    0 pwl(0 0 0.5n {fdiv:.6g})
vrs  pfd_rst 0 pwl(0 0 0.5n {vdd})
xpll ref fdiv pfd_rst vdd 0 guess
.control
set filetype=binary
tran 5p 3n 0 5p uic
write pfd_guess.raw all
.endc
.end
"""
    sr.run(deck, where, "pfd_guess")
    found = sr.raw(Path(where) / "pfd_guess.raw")
    nodes = {name[2:-1]: float(values[-1]) for name, values in found.items()
             if name.startswith("v(xpll.xpfd.") and "#" not in name}
    if not nodes:
        raise sr.BenchError("the PFD's power-up deck gave no node of the PFD")
    if max(nodes["xpll.xpfd.qu"], nodes["xpll.xpfd.qd"]) > 0.1 * vdd:
        raise sr.BenchError("the PFD's power-up deck did not leave its flip-flops cleared")
    return nodes


def temperature_steps(temp):
    """DC sweep from 27 C to the corner's temperature in steps of at most TEMP_STEP."""
    count = max(1, int(np.ceil(abs(temp - 27) / TEMP_STEP)))
    return 27.0, float(temp), (temp - 27) / count if temp != 27 else 1.0


def swept(c, deck, where, name):
    """{node: voltage} of the loop deck `deck` at the corner, swept from 27 C."""
    sweep = "dc temp {:g} {:g} {:.6g}".format(*temperature_steps(c["temp"]))
    deck = re.sub(r"\.control.*\.endc", f".control\n{sweep}\nset filetype=binary\nwrite {name}.raw all\n.endc",
                  deck, flags=re.S)
    deck = re.sub(r"^(alg|\.model lg_|rm\d|cwm\d).*$", "", deck, flags=re.M)
    sr.run(deck, where, name)
    found = sr.raw(Path(where) / f"{name}.raw")
    if "temp-sweep" not in found or abs(found["temp-sweep"][-1] - c["temp"]) > 0.01:
        raise sr.BenchError(f"the {name} deck's temperature sweep did not reach {c['temp']:g} C")
    nodes = {vector[2:-1]: values for vector, values in found.items()
             if vector.startswith("v(") and "#" not in vector
             and (vector.startswith("v(xpll.") or vector[2:-1] in ("fdiv", "q0", "q1", "q2", "q3", "q4", "clkp", "clkn"))}
    if not nodes or not all(np.all(np.isfinite(v)) for v in nodes.values()):
        raise sr.BenchError(f"the {name} deck's operating point is not finite")
    return {n: float(v[-1]) for n, v in nodes.items()}


def operating_point(c, start, where, ff):
    """.ic line holding every node of the loop deck at its operating point at the corner, and
    .nodeset line starting the PFD's nodes in its cleared state.

    At 125 C and -40 C gmin and source stepping fail from zero and from a .nodeset, with NaN
    in the bias block's npn, so the loop without the divider is solved at 27 C and carried to
    the corner by a DC sweep in temperature. The transient's operating point then holds every
    node but the divider's two tail references and the PFD's, and solves those, with the PFD
    held cleared by its rst, and the devices' internal nodes."""
    stub = ".subckt divider inp inn m0 m1 m2 m3 m4 m5 fdiv ck4 cnt_en q0 q1 q2 q3 q4 ibias1 ibias2 vdd33 vdd vss\n.ends divider\n"
    deck = pll_deck(c, start, "none.vvp", "", 1e-9, None, None, ff)
    nodes = swept(c, deck.replace(sr.includes(*LEVELS), stub + sr.includes(*LEVELS)), where, "rest")
    nodes = {n: v for n, v in nodes.items() if not n.startswith("xpll.xdiv.")}
    if max(nodes["xpll.up"], nodes["xpll.dn"]) > 0.1 * c["vdd"]:
        raise sr.BenchError("the PFD's flip-flops are not cleared at the operating point")
    nodes.update(divider_guess(c, where))

    # The divider's power-up deck ends before its tail references have charged (0.82 V at
    # 3 ns at fast against 1.19 V at the operating point), so the operating point solves them.
    for tail in ("xpll.itail_c1", "xpll.itail_c2"):
        del nodes[tail]

    # The sweep, without the divider, leaves fdiv low, and this deck starts it high. The PFD's
    # flip-flops held at the sweep's state would then set down at the first time step, so they
    # are solved here, cleared by rst. Started at 0 V they sent Newton to NaN and left the
    # operating point to gmin and source stepping, which failed at fast with the wire load on
    # rst, so they start from the state of the PFD's own power-up deck.
    nodes = {n: v for n, v in nodes.items() if not n.startswith("xpll.xpfd.")}
    pfd = pfd_guess(c, where, nodes["fdiv"])
    return (".ic " + " ".join(f"v({n})={v:.9g}" for n, v in sorted(nodes.items())) + "\n"
            + ".nodeset " + " ".join(f"v({n})={v:.9g}" for n, v in sorted(pfd.items())))


def bias_lines(c, start, iref):
    """Supplies, codes and the bias block with its tails loaded, for the short corner decks."""
    vdd, vdd33 = c["vdd"], c["vdd33"]
    return f"""vs33 vdd33 0 {vdd33}
vs   vdd   0 {vdd}
ven  en    0 {vdd}
{bits("vf", start["vf_code"], 6, vdd)}
{bits("icp", start["icp_code"], 6, vdd)}
xbias en vf0 vf1 vf2 vf3 vf4 vf5 {iref} itv itc1 itc2 itb vforce vdd33 vdd 0 bias
rtv  itv  0 10k
rtc1 itc1 0 10k
rtc2 itc2 0 10k
rtb  itb  0 10k"""


def corner_deck(c, start):
    """iref, the pump's currents and the filter nodes' capacitances at the lock voltage, and
    R3 alone. vctrl, vc2 and vc3 are driven together, so the .ac current of each source is
    its own node's capacitance, pump and wires included, with none through R2 or R3."""
    vdd, vdd33 = c["vdd"], c["vdd33"]
    lock = start["vctrl"]
    lines = []
    for name, (kind, nodes, params) in filter_parts().items():
        if kind == "rppd":
            lines += [f"v{name} n{name} 0 dc 1", f"x{name} n{name} 0 0 rppd {params}"]
    states = (("bleed", 0, 0), ("up", 1, 0), ("down", 0, 1))
    control = []
    for name, up, down in states:
        control += [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
                    f"alter vdn dc={vdd * down}", f"alter vdnb dc={vdd * (1 - down)}",
                    "op", f"let i_{name} = i(vct)", f"print i_{name}"]
    return f"""* loop_b: iref, pump currents, filter nodes, corner {c['name']}
{sr.includes()}
{bias_lines(c, start, "iref_cp")}
viref iref_cp iref 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vbl bleed_en 0 {vdd}
vfo force_en 0 0
vct vctrl 0 dc {lock:.6f} ac 1
vc2 vc2 0 dc {lock:.6f} ac 1
vc3 vc3 0 dc {lock:.6f} ac 1
xcp up upb dn dnb 0 vctrl vg2 vg3 vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp
xlpf vctrl vg2 vg3 vc2 vc3 0 lpf
{chr(10).join(lines)}
.control
op
print i(viref)
{chr(10).join(f"print i(v{n})" for n, p in filter_parts().items() if p[0] == "rppd")}
ac lin 1 1meg 1meg
let c_vctrl = -imag(i(vct)) / (2 * pi * 1e6)
let c_vc2 = -imag(i(vc2)) / (2 * pi * 1e6)
print c_vctrl c_vc2
{chr(10).join(control)}
.endc
.end
"""


def pfd_deck(c, start):
    """The PFD on the pump at the lock voltage, the reference PFD_LEAD ahead of the divider."""
    vdd, vdd33 = c["vdd"], c["vdd33"]
    lock = start["vctrl"]
    stop = (PFD_CYCLES + 0.5) * TREF
    return f"""* loop_b: PFD pulse widths on the pump, corner {c['name']}
{sr.includes()}
{bias_lines(c, start, "iref")}
vrefs refs 0 pulse(0 {vdd} {TREF / 4:.6g} {EDGE:.3g} {EDGE:.3g} {TREF / 2 - EDGE:.6g} {TREF:.6g})
rref refs ref 50
vfdiv fdiv 0 pulse(0 {vdd} {TREF / 4 + PFD_LEAD:.6g} {EDGE:.3g} {EDGE:.3g} {TREF / 2 - EDGE:.6g} {TREF:.6g})
xpfd ref fdiv rst up upb dn dnb vdd 0 pfd
vpr rst 0 pwl(0 {vdd} {TREF / 8:.6g} {vdd} {TREF / 8 + EDGE:.6g} 0)
vbl bleed_en 0 {vdd}
vfo force_en 0 0
vct vctrl 0 {lock:.6f}
vc2 vc2 0 {lock:.6f}
xcp up upb dn dnb ref vctrl vctrl vctrl vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp
* the default solver found no operating point at fast, -40 C; KLU gives the same widths at tt
.option klu
.control
tran 2p {stop:.6g} 0 10p
wrdata pfd.txt v(ref) v(fdiv) v(up) v(dn)
.endc
.end
"""


def filter_parts():
    """{instance: (model, nodes, parameters)} of spice/lpf.sp."""
    found = {}
    for line in sr._logical_lines((sr.ROOT / "spice/lpf.sp").read_text()):
        words = line.split()
        if words[0].lower().startswith("x"):
            params = " ".join(w for w in words[1:] if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            found[words[0].lower()[1:]] = (nodes[-1].lower(), nodes[:-1], params)
    if not found:
        raise sr.BenchError("spice/lpf.sp holds no parts")
    return found


def corner_values(c, start, where):
    """iref, the pump's up, down and bleed currents (A), the vctrl and vc2 nodes' whole
    capacitance (F) and R3 (Ohm) at the corner and the lock voltage."""
    text = sr.run(corner_deck(c, start), where, "corner")
    parts = filter_parts()

    def printed(expr):
        found = re.findall(r"^\s*" + re.escape(expr) + r"\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
        if len(found) != 1:
            raise sr.BenchError(f"the corner deck printed {len(found)} values of {expr}, not one")
        return float(found[0])

    r3 = [1 / abs(printed(f"i(v{name})")) for name, (kind, nodes, _) in parts.items()
          if kind == "rppd" and {n.lower() for n in nodes[:2]} == {"vg3", "vc3"}]
    if len(r3) != 1:
        raise sr.BenchError("spice/lpf.sp does not hold one R3 between vg3 and vc3")
    values = {"iref": abs(printed("i(viref)")), "c_vctrl": printed("c_vctrl"), "c_vc2": printed("c_vc2"),
              "r3": r3[0], "bleed": -printed("i_bleed")}
    values["up"] = printed("i_up") + values["bleed"]
    values["down"] = -printed("i_down") - values["bleed"]
    for name in ("iref", "c_vctrl", "c_vc2", "bleed", "up", "down"):
        if not values[name] > 0:
            raise sr.BenchError(f"the corner deck gave {name} = {values[name]:.4g}, not a positive value")
    return values


def pfd_widths(c, start, where):
    """(up pulse width less the reference's lead, down pulse width) of the PFD at the corner,
    each the mean of the deck's last two cycles, from the pulses' vdd/2 crossings."""
    sr.run(pfd_deck(c, start), where, "pfd", minutes=10)
    t, (ref, fdiv, up, down) = sr.wrdata(Path(where) / "pfd.txt", 4)
    vdd = c["vdd"]
    edges = {name: (measure.crossings(t, v, vdd / 2, True), measure.crossings(t, v, vdd / 2, False))
             for name, v in (("ref", ref), ("fdiv", fdiv), ("up", up), ("down", down))}
    extra, widths = [], []
    for k in range(PFD_CYCLES - 2, PFD_CYCLES):
        start_t = TREF / 4 + k * TREF - TREF / 8
        pick = {}
        for name, (rises, falls) in edges.items():
            rise = rises[(rises > start_t) & (rises < start_t + TREF / 2)]
            fall = falls[falls > rise[0]] if rise.size == 1 else np.array([])
            if rise.size != 1 or fall.size == 0:
                raise sr.BenchError(f"PFD deck: no single {name} pulse in cycle {k}")
            pick[name] = (rise[0], fall[0])
        lead = pick["fdiv"][0] - pick["ref"][0]
        extra.append(pick["up"][1] - pick["up"][0] - lead)
        widths.append(pick["down"][1] - pick["down"][0])
    return float(np.mean(extra)), float(np.mean(widths))


def lock_offset(values, up_extra, down_width):
    """Divider-minus-reference time at which the pump's charge a cycle balances: the up pulse
    (lead + up_extra) at the up current against the down pulse and a whole period of bleed."""
    lead = (values["bleed"] * TREF + values["down"] * down_width) / values["up"] - up_extra
    if not 0.3e-9 < lead < TREF / 2:
        raise sr.BenchError(f"the predicted lock offset {lead * 1e9:.3f} ns is outside 0.3 ns to Tref / 2")
    return lead


def npn_checks():
    texts = [Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text()]
    texts += [(sr.ROOT / level).read_text() for level in LEVELS]
    npn = sr.npn_terminals(sr.subcircuits(*texts), [["xpll", *PLL_PORTS.split(), "pll"]])
    if not npn:
        raise sr.BenchError("no npn13G2 found in the loop")
    return sr.npn_measures(npn), sr.npn_saves(npn), len(npn)


def instance_count():
    """Device instances of the whole loop, kit flip-flops and gates counted by their transistors."""
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    texts = [Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text()]
    texts += [(sr.ROOT / level).read_text() for level in LEVELS] + [cells.read_text()]
    subckts = sr.subcircuits(*texts)
    devices = {}
    for text in texts:
        current = None
        for line in sr._logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                devices.setdefault(current, 0)
            elif head == ".ends":
                current = None
            elif current and head[0] in "rcmlqdvi":
                devices[current] += 1

    def count(name):
        ports, inner = subckts.get(name, ((), []))
        total = devices.get(name, 0)
        for words in inner:
            child = [w for w in words[1:] if "=" not in w][-1].lower()
            total += count(child) if child in subckts else 1
        return total

    return count("pll")


# ---- run B ---------------------------------------------------------------------

def edges_of(w, vdd):
    t = w["time"]
    return (t, measure.crossings(t, w["v(xpll.vcop)"] - w["v(xpll.vcon)"], 0.0),
            measure.crossings(t, w["v(fdiv)"], vdd / 2), measure.crossings(t, w["v(ref)"], vdd / 2))


def check_sequence(t, w, div_edges, start, vdd, tcq):
    """The moduli read before each divider edge must be the MASH's from its start count on."""
    before = div_edges - 0.3e-9
    spaced = np.concatenate(([True], np.diff(div_edges) > tcq + 0.4e-9))
    spaced &= before > tcq + 0.1e-9
    held = held_moduli(t, [w[f"v(m{k})"] for k in range(6)], before[spaced], vdd)
    want = cosim.model(start["word"], start["nint"], start["mash_cycles"] + len(div_edges) + 1)
    want = want[start["mash_cycles"]:start["mash_cycles"] + len(div_edges)][spaced]
    if not np.array_equal(held, want):
        k = int(np.argmax(held != want))
        raise sr.BenchError(f"M before divider edge {k + 1} is {held[k]}, the MASH from cycle "
                            f"{start['mash_cycles']} on gives {want[k]}")


def plan_reference(div, first, edge_first, target0, edge_after=None):
    """The reference's edges for pass 2: (first periodic edge, the periodic edge of the first
    measured cycle, the planned release margin). The periodic edges lead each divider edge by
    its planned time. The PFD is held cleared until the release, on the falling edge RELEASE
    before the first measured edge, so the divider edge before that falling edge must have
    come, from the release on reference and divider edges must alternate, and the first
    divider edge after the release (edge_after, or pass 1's own) must lie RELEASE_MIN and
    RELEASE_GUARD behind the reference edge that opens its cycle (design review U4)."""
    measured = edge_first - target0
    grid = measured + (np.arange(div.size + 1) - first) * TREF
    lead = div - grid[:-1]
    cycles_before = int(np.ceil(RELEASE / TREF))
    before = first - cycles_before
    periodic = measured - cycles_before * TREF
    release_after = cycles_before * TREF - RELEASE
    if before < 0 or before >= div.size or periodic < REF_START:
        raise sr.BenchError("pass 1: no divider edge before the release")
    upto = min(first, div.size - 1)
    fits = (lead > 0.3e-9) & (lead < TREF - 1e-9)
    fits &= np.concatenate(([True], div[1:] > div[:-1] + 0.5 * TREF))
    if not 0.3e-9 < lead[before] < release_after - 0.3e-9 or not np.all(fits[before + 1:upto + 1]):
        raise sr.BenchError("pass 1: the divider edges around the release do not alternate with the reference")
    if edge_after is None:
        if before + 1 >= div.size:
            raise sr.BenchError("pass 1 ends before the first divider edge after the release")
        edge_after = div[before + 1]
    margin = edge_after - (periodic + TREF)
    if margin < RELEASE_MIN + RELEASE_GUARD:
        raise sr.BenchError(f"pass 1: the first divider edge after the release lies {margin * 1e9:.3f} ns "
                            f"behind its reference edge (at least {(RELEASE_MIN + RELEASE_GUARD) * 1e9:g} ns)")
    return periodic, measured, margin


def cpu_seconds():
    """CPU time of the finished child processes (the ngspice runs) so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def first_edge(div, vco, first, word, nint, cycles):
    """Divider edge `first` from pass 1, or past its end at the oscillator's last period."""
    if first < div.size:
        return div[first]
    held = cosim.model(word, nint, cycles + first + 2)[cycles + div.size - 1:cycles + first]
    return div[-1] + np.mean(np.diff(vco)[-20:]) * held.sum()


def run_b(c, where, start):
    """Run B from the predicted lock state `start`; returns its figures, or raises BenchError."""
    try:
        return _run_b(c, where, start)
    except (measure.MeasureError, cosim.BuildError, KeyError, ValueError) as error:
        raise sr.BenchError(f"run B: {error}") from None


def choose_cycles(div, vco, start, error=0.0):
    """The first measured divider edge, the ten cycles' planned lead times and the
    reference's plan: the first edge past SETTLE around whose release the reference and the
    divider alternate with the release's margin, or up to CANDIDATES later where the
    commanded span is wider. The MASH runs while forcing, so the margin follows the
    residue at the first divider edge after the release (design review U12).
    `error` is added to every planned lead time."""
    word, nint, cycles = int(start["word"]), int(start["nint"]), int(start["mash_cycles"])
    tvco = TREF / (nint + word / 2**24)
    chosen, tried = None, 0
    for first in range(int(np.searchsorted(div, SETTLE)), div.size + 40):
        target = (residue(word, nint, cycles + 1 + first, CYCLES, cycles) * tvco
                  + start["offset_ns"] * 1e-9 + error)
        try:
            after = first - int(np.ceil(RELEASE / TREF)) + 1
            plan = plan_reference(div, first, first_edge(div, vco, first, word, nint, cycles), target[0],
                                  first_edge(div, vco, after, word, nint, cycles) if after > 0 else None)
        except sr.BenchError:
            continue
        if chosen is None or np.ptp(target) > np.ptp(chosen[1]):
            chosen = (first, target, plan)
        tried += 1
        if np.ptp(target) >= SPAN_WANTED or tried > CANDIDATES:
            break
    if chosen is None:
        raise sr.BenchError("pass 1: no divider edge from which the reference can start paired right "
                            "with the divider, before the release and with the release's margin")
    return chosen


def pass_one(c, where, start, vvp, guess, ff, name):
    """Pass 1 under force: the divider's edges and the oscillator's edges."""
    vdd = c["vdd"]
    sr.run(pll_deck(c, start, vvp, guess, SETTLE + PASS1_PAST, None, None, ff), where, name, minutes=60)
    w = sr.raw(where / "loop_b.raw")
    t, vco, div, _ = edges_of(w, vdd)
    if div.size < 2:
        raise sr.BenchError(f"pass 1: {div.size} divider edges by {(SETTLE + PASS1_PAST) * 1e9:g} ns")
    check_sequence(t, w, div, start, vdd, ff["tcq"])
    period = np.diff(vco[vco > div[-2]])
    if period.size < 20 or np.ptp(period[-20:]) > 0.02 * np.mean(period[-20:]):
        raise sr.BenchError("pass 1: the oscillator's period is not steady at the end of the pass")
    return vco, div


def mash_logic(c, where, start):
    """The MASH's .vvp, and the kit flip-flop's clock to output and output resistance."""
    vvp = cosim.build(where, "loop_b_mash", {"WORD": start["word"], "NINT": start["nint"],
                                             "CYCLES": start["mash_cycles"]}).name
    if not divider.kit_cells(where, ["sg13g2_dfrbp_1"]):
        (where / "kit_cells.spice").write_text("* the listed cells define the kit flip-flop\n")
    return vvp, divider.flipflop(where, c)


def _run_b(c, where, start):
    where = Path(where)
    vdd = c["vdd"]
    start = dict(start)
    word, nint = int(start["word"]), int(start["nint"])
    code, cycles = int(start["icp_code"]), int(start["mash_cycles"])
    cpu_start = cpu_seconds()
    vvp, ff = mash_logic(c, where, start)

    # the corner's pump, filter nodes and PFD, and the lock offset they predict
    values = corner_values(c, start, where)
    up_extra, down_width = pfd_widths(c, start, where)
    offset = lock_offset(values, up_extra, down_width)
    start["offset_ns"] = offset * 1e9
    checks, saves, count = npn_checks()

    # pass 1: force path on, reference low, to SETTLE
    guess = operating_point(c, start, where, ff)
    cpu_pass1 = cpu_seconds()
    vco, div = pass_one(c, where, start, vvp, guess, ff, "pass1")
    cpu_pass2 = cpu_seconds()
    first, target, (periodic, measured, planned_margin) = choose_cycles(div, vco, start)

    # pass 2: the reference leads by the predicted offset, the force path opens five cycles early
    release = measured - RELEASE
    stop = measured + CYCLES * TREF + target.max() + TAIL
    tail = [f"meas tran {name}_avg avg i({name}) from={measured - SAMPLE:.6g} "
            f"to={measured + CYCLES * TREF - SAMPLE:.6g}" for name, _ in SUPPLIES]
    deck = pll_deck(c, start, vvp, guess, stop, periodic, release, ff,
                    "\n".join(tail) + "\n" + checks, saves)
    found = sr.measures(sr.run(deck, where, "pass2", minutes=120))
    cpu_end = cpu_seconds()
    w = sr.raw(where / "loop_b.raw")
    t, vco, div, ref = edges_of(w, vdd)
    check_sequence(t, w, div, start, vdd, ff["tcq"])

    # the ten cycles
    ref_k = int(np.argmin(np.abs(ref - measured)))
    if abs(ref[ref_k] - measured) > 0.2e-9 or ref_k + CYCLES >= ref.size:
        raise sr.BenchError("pass 2: the reference's edges are not where they were planned")
    div_k = int(np.searchsorted(div, ref[ref_k]))
    if div_k != first or div_k + CYCLES >= div.size:
        raise sr.BenchError(f"pass 2: divider edge {div_k} follows the first measured reference "
                            f"edge, pass 1 planned {first}")
    ref_0 = int(np.argmin(np.abs(ref - periodic)))
    paired = div[div > ref[ref_0]]
    paired = paired[paired < ref[-1]]
    _, index = lead_times(ref[ref_0:], paired)
    if np.any(np.diff(index) != 1):
        raise sr.BenchError("pass 2: divider and reference edges do not alternate")
    margin = release_margin(ref, div, release + EDGE / 2)
    edges = div[div_k:div_k + CYCLES + 1]
    phase = edges[:CYCLES] - ref[ref_k:ref_k + CYCLES]
    first_error = abs(phase[0] - target[0])
    span = np.ptp(phase)

    samples = ref[ref_k:ref_k + CYCLES + 1] - SAMPLE
    charge = cycle_charges(t, w["v(xpll.vctrl)"], w["v(xpll.vg3)"], w["v(xpll.vc2)"], w["v(xpll.vc3)"], samples,
                           values["c_vctrl"], values["c_vc2"], values["r3"])
    fit = correction_fit(phase, charge, code, values["iref"])

    last = (t >= ref[ref_k + CYCLES - 1]) & (t < ref[ref_k + CYCLES])
    vc2_settled = float(np.mean(w["v(xpll.vc2)"][last]))

    moduli = cosim.model(word, nint, cycles + div_k + CYCLES + 1)[cycles + div_k:cycles + div_k + CYCLES]
    errors = count_errors(vco, edges, moduli)
    power = sum(abs(found[f"{name}_avg"]) * c[rail] for name, rail in SUPPLIES) * 1e3
    vce, veb = sr.npn_peaks(found, count)

    failures = []
    if first_error > FIRST_MAX:
        failures.append(f"the first cycle is {first_error * 1e9:.3f} ns off its predicted phase "
                        f"(limit {FIRST_MAX * 1e9:g} ns)")
    if span < SPAN_MIN:
        failures.append(f"the ten cycles span {span * 1e9:.3f} ns of divider-minus-reference time "
                        f"(at least {SPAN_MIN * 1e9:g} ns)")
    if margin < RELEASE_MIN:
        failures.append(f"the first divider edge after the release lies {margin * 1e9:.3f} ns behind its "
                        f"reference edge (at least {RELEASE_MIN * 1e9:g} ns; negative when it leads)")
    if fit["rms"] > fit["bound"]:
        failures.append(f"the charge fit's rms residual {fit['rms'] * 1e15:.1f} fC is over its bound "
                        f"{fit['bound'] * 1e15:.1f} fC")

    figures = {"count_errors": errors, "correction_ratio": fit["ratio"], "power_mw": power,
               "npn_vce_max_v": vce, "npn_veb_max_v": veb,
               "first_cycle_error_ns": first_error * 1e9, "phase_span_ns": span * 1e9,
               "lock_offset_predicted_ns": offset * 1e9, "pfd_up_extra_ns": up_extra * 1e9,
               "pfd_down_width_ns": down_width * 1e9, "iref_ua": values["iref"] * 1e6,
               "pump_up_ua": values["up"] * 1e6, "pump_down_ua": values["down"] * 1e6,
               "pump_bleed_ua": values["bleed"] * 1e6,
               "vc2_settled_v": vc2_settled, "vc2_from_vlock_mv": (vc2_settled - start["vctrl"]) * 1e3,
               "pump_slope_ua": fit["slope"] * 1e6,
               "fit_residual_fc": fit["rms"] * 1e15, "fit_residual_max_fc": fit["bound"] * 1e15,
               "charge_drift_fc_cycle": fit["drift"] * 1e15,
               "vctrl_node_pf": values["c_vctrl"] * 1e12, "vc2_node_pf": values["c_vc2"] * 1e12,
               "r3_kohm": values["r3"] / 1e3, "m_clock_to_output_ps": ff["tcq"] * 1e12,
               "m_source_ohm": ff["rout"], "first_measured_edge_ns": edges[0] * 1e9,
               "release_ns": release * 1e9, "release_margin_ns": margin * 1e9,
               "release_margin_planned_ns": planned_margin * 1e9, "mash_edge_first_measured": cycles + 1 + div_k,
               "pass2_stop_ns": stop * 1e9, "loop_instances": instance_count(),
               "setup_cpu_s": cpu_pass1 - cpu_start, "pass1_cpu_s": cpu_pass2 - cpu_pass1,
               "pass2_cpu_s": cpu_end - cpu_pass2}
    return figures, failures


# ---- the whole loop's own settling (outside CI) --------------------------------

FULL_US     = 6.5                # 4.5 us of settling, then the 2 us frequency window
FULL_WINDOW = 250                # reference cycles in the window: 2 us
FULL_ERROR  = 1e-9               # phase error at release


def run_full(c, where, start, stop_us=FULL_US, window_cycles=FULL_WINDOW):
    """The whole transistor loop from run A's state with a 1 ns phase error, released and run
    stop_us; prints freq_err_ppm over the last window_cycles reference cycles and power_mw."""
    from benches import loopmeasure

    where = Path(where)
    vdd = c["vdd"]
    word, nint = int(start["word"]), int(start["nint"])
    vvp, ff = mash_logic(c, where, start)
    guess = operating_point(c, start, where, ff)
    vco, div = pass_one(c, where, start, vvp, guess, ff, "full_pass1")
    _, _, (periodic, measured, _) = choose_cycles(div, vco, start, FULL_ERROR)

    stop = stop_us * 1e-6
    window = measured + TREF * (np.floor((stop - measured) / TREF) - window_cycles - 1)
    tail = [f"meas tran {name}_avg avg i({name}) from={window:.6g} to={window + window_cycles * TREF:.6g}"
            for name, _ in SUPPLIES]
    deck = pll_deck(c, start, vvp, guess, stop, periodic, measured - RELEASE, ff,
                    "\n".join(tail))
    found = sr.measures(sr.run(deck, where, "full", minutes=60 * 24))
    w = sr.raw(where / "loop_b.raw")
    t, vco, div, ref = edges_of(w, vdd)
    error = loopmeasure.freq_error_ppm(vco, ref, window - TREF / 4, window_cycles, nint + word / 2**24)
    figures = {"freq_err_ppm": abs(error),
               "power_mw": sum(abs(found[f"{name}_avg"]) * c[rail] for name, rail in SUPPLIES) * 1e3,
               "run_us": stop * 1e6}
    for name, value in figures.items():
        sr.figure(name, value)
    return figures


# ---- bench ---------------------------------------------------------------------

def predicted_start(cal):
    """Run B's start from the corner's calibration: codes, every filter node at the lock
    voltage, the MASH at its start count."""
    word, nint = loopcounts.WORD, loopcounts.NINT
    return {"band": cal["band"], "icp_code": cal["icp_code"], "vf_code": cal["vf_code"],
            "vctrl": cal["vlock"], "vc2": cal["vlock"], "vc3": cal["vlock"],
            "word": word, "nint": nint, "mash_cycles": mash_start(word, nint)}


def main():
    c = sr.corner()
    cpu_start = cpu_seconds()
    cal = loopcounts.calibrate(c, sr.folder("counts"))
    start = predicted_start(cal)
    cpu_counts = cpu_seconds()
    figures, failures = run_b(c, sr.folder("run_b"), start)

    for name, value in figures.items():
        sr.figure(name, value)
    sr.figure("band", cal["band"])
    sr.figure("icp_code", cal["icp_code"])
    sr.figure("vf_code", cal["vf_code"])
    sr.figure("vlock_v", cal["vlock"])
    sr.figure("mash_cycles", start["mash_cycles"])
    sr.figure("counts_cpu_s", cpu_counts - cpu_start)
    sr.figure("ngspice_cpu_s", cpu_seconds() - cpu_start)
    if failures:
        raise sr.BenchError("run B: " + "; ".join(failures))


if __name__ == "__main__":
    sr.main(main)
