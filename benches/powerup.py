# ==============================================================================
# powerup.py: supply ramp, enable and disable of the vdd33 blocks
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun as sr  # noqa: E402
from benches.measure import MeasureError, start_time, swing_pp  # noqa: E402

# timing
T_RAMP   = 50e-9         # both supplies from 0, en low
T_EN     = 60e-9         # en rises
T_OFF    = 2.06e-6       # en falls
T_OSC    = 16e-9         # oscillation run before T_OFF
T_RING   = 30e-9         # and after it, until the bias is off
EDGE     = 100e-12       # en's edges
SETTLED  = 20e-9         # window that sets the settled values
SWING    = 5e-9          # window of the swing, just before T_OFF
HOLD     = 200e-9        # end of the rise run, which must be still
HOLD_TOL = 0.1           # percent of the final value

# The oscillator's tail follows the bias block through its own 50 kOhm, 2 pF filter and
# comes within 0.1 % of its final value 1.2 us after en at tt and 1.64 us at slow 125 C.
# The disable comes 2 us after en, so the rise run ends settled, which the overshoot needs,
# and the fall run kicks the oscillator at its full tail.
# From the kick the swing is within 1 mV of its final value after 10 ns at every corner,
# so the swing is read over the last 5 ns before the disable. Most of the fall run's time
# is after the disable: cell 1 free-runs for 20 to 25 ns and the bias block's npn reach
# their largest reverse Veb up to 27 ns after en falls (slow, 125 C).

# time steps
# The rise run follows no RF. At tt its 1 ns step read every npn's largest Vce within 2.6 mV
# of a 200 ps step, in a third of the time.
# Once the oscillator stops, cell 1 sees a balanced clock and free-runs near 7 GHz until its
# tail goes off. Keep 17 steps a cycle of that: at 12 the fall run at fast -40 C ended in NaN
# in the npn self-heating network of cell 1, and ngspice stopped there.
SLOW_MAX = 1e-9          # supply ramp, bias start, off state
FAST_MAX = 1 / 7e9 / 17  # 8.4 ps, 35 steps a cycle of 3.4 GHz

# inputs
CODE     = 31            # highest band: the largest swing
VFORCE   = 30            # vforce DAC code, 0.60 V
R_DRIVE  = 1e3           # source impedance of every CMOS input

# blocks beside the bias block, whose line follows its port list
BLOCKS = [
    "xvco outp outn vctrl b0 b1 b2 b3 b4 en vbias itv vdd33v 0 vco",
    "xc1 outp outn mo2p mo2n pp1 pn1 fdp fdn o1p o1n itc1 vdd33 0 cml23",
    "xc2 o1p o1n mi2p mi2n pp2 pn2 mo2p mo2n o2p o2n itc2 vdd33 0 cml23",
    "xbuf outp outn clkp clkn itb vdd33 0 buf",
]

# the two transients: (name, start, stop, method, largest step)
# The split is rounded to the femtosecond, so that the rise run's last time point, as ngspice
# prints it, is not read as falling short of the split.
T_SPLIT  = round(T_OFF - T_OSC, 15)
RUNS = [
    ("rise", 0.0,     T_SPLIT,        "gear", SLOW_MAX),
    ("fall", T_SPLIT, T_OFF + T_RING, "trap", FAST_MAX),
]
T_DC     = 1.0           # the off state, taken at DC


def overshoot(t, v, t_on, hold, tol):
    """Largest |v| after t_on above its final value, the mean |v| over the last `hold` seconds,
    in percent of that value. That last stretch must stay within `tol` percent of its mean:
    a record still moving has no final value."""
    t = np.asarray(t, float)
    v = np.abs(np.asarray(v, float))
    if len(t) < 3 or len(t) != len(v) or t[-1] - hold <= t_on:
        raise MeasureError(f"the record does not reach {hold:g} s past {t_on:g} s")
    if not np.all(np.isfinite(v)):
        raise MeasureError("a current with no value")
    last = t >= t[-1] - hold
    final = float(np.mean(v[last]))
    if final <= 0:
        raise MeasureError("nothing started: the final value is zero")
    if np.max(np.abs(v[last] - final)) > tol / 100 * final:
        raise MeasureError(f"still moving over the last {hold:g} s: no final value")
    return 100 * (float(np.max(v[t >= t_on])) - final) / final


def bias_line(ports):
    """The bias block's instance line, its pins named by port; vf0..vf5 only if it has them."""
    nets = {"en": "en", "iref_cp": "iref_cp", "itail_vco": "itv_pin", "itail_c1": "itc1",
            "itail_c2": "itc2", "itail_buf": "itb", "vforce": "vforce", "vdd33": "vdd33",
            "vdd": "vdd", "vss": "0"}
    nets.update({f"vf{k}": f"vf{k}" for k in range(6)})
    missing = [p for p in ports if p not in nets]
    if missing:
        raise sr.BenchError(f"the bias block has ports this bench does not drive: {missing}")
    return "xbias " + " ".join(nets[p] for p in ports) + " bias"


def pwl(points, start):
    """A PWL source's points (absolute times) as seen by a run that starts at `start`."""
    times = np.array([p[0] for p in points], float)
    values = np.array([p[1] for p in points], float)
    kept = [(0.0, float(np.interp(start, times, values)))]
    kept += [(t - start, v) for t, v in points if t > start]
    if len({v for _, v in kept}) == 1:
        return f"dc {kept[0][1]:.6g}"
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in kept) + ")"


def sources(c, has_vf, start):
    """Supplies and inputs of the run that starts at `start`: supplies from 0, every CMOS input
    behind R_DRIVE (static bits follow the vdd ramp, en pulses with EDGE)."""
    vdd, vdd33 = c["vdd"], c["vdd33"]
    ramp33 = [(0, 0), (T_RAMP, vdd33)]
    ramp = [(0, 0), (T_RAMP, vdd)]
    lines = [f"vs33   vdd33  0 {pwl(ramp33, start)}",
             f"vs33v  vdd33v 0 {pwl(ramp33, start)}",
             f"vs33h  vdd33h 0 {pwl(ramp33, start)}",
             f"vs     vdd    0 {pwl(ramp, start)}",
             f"vc     vctrl  0 {pwl([(0, 0), (T_RAMP, 0.6)], start)}"]

    def driver(name, points):
        lines.append(f"vd_{name:<4} d_{name:<4} 0 {pwl(points, start)}")
        lines.append(f"rd_{name:<4} d_{name:<4} {name:<4} {R_DRIVE:.4g}")

    driver("en", [(0, 0), (T_EN, 0), (T_EN + EDGE, vdd), (T_OFF, vdd), (T_OFF + EDGE, 0)])
    for k in range(5):
        driver(f"b{k}", ramp if (CODE >> k) & 1 else [(0, 0)])
    if has_vf:
        for k in range(6):
            driver(f"vf{k}", ramp if (VFORCE >> k) & 1 else [(0, 0)])
    return "\n".join(lines)


def without_self_heating(where):
    """The listed blocks with selft=0 on every npn13G2, for the off state."""
    lines = []
    for line in Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and "npn13g2" in (w.lower() for w in words) \
                and "selft" not in line.lower():
            line = " ".join(words) + " selft=0"
        lines.append(line)
    path = Path(where) / "cells_off.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(c, bias, run, state, checks, cells=None):
    name, start, stop, method, largest = run
    includes = sr.includes()
    if cells:
        includes = f'.include "{sr.signoff_env("SIGNOFF_HEADER")}"\n.include "{cells}"'
    if name == "off":
        analysis = "op\nwrite off.raw"
    else:
        analysis = (f"tran {largest:.4g} {stop - start:.6g} 0 {largest:.4g}\n"
                    f"wrdata {name}.txt v(outp)-v(outn) i(vit) i(vs33) i(vs33v)\n"
                    f"write {name}.raw\nrusage trantime\n{checks}")
    blocks = "\n".join(BLOCKS)
    # the run that starts the oscillation: 0.5 pC into one side of the tank, under its swing
    kick = "ikick  xvco.tp 0 pulse(0 1m 0.5n 50p 50p 0.45n 1)" if name == "fall" else ""
    return f"""* power-up, enable and disable of the vdd33 blocks, run {name}, corner {c['name']}
{includes}

* ---- supplies and CMOS inputs ---------------------------------------------------------
{sources(c, 'vf5' in bias, start)}

* ---- held CML inputs: program p = 0 on both cells, cell 2's mod-in low ---------------
* Each is a CML output at rest, a load resistor to vdd33 on the high side and the same
* divider to 0.3 V below vdd33 on the low side, so the levels follow the ramp. They hang on
* a supply of their own so that off_current_ua reads the blocks alone.
rpp1a  vdd33h pp1  1k
rpp1b  pp1    0    10k
rpn1   vdd33h pn1  1k
rpp2a  vdd33h pp2  1k
rpp2b  pp2    0    10k
rpn2   vdd33h pn2  1k
rmi2a  vdd33h mi2p 1k
rmi2b  mi2p   0    10k
rmi2n  vdd33h mi2n 1k

* ---- blocks --------------------------------------------------------------------------
{bias}
vit    itv_pin itv 0
{blocks}

* ---- next stages: level shifter inputs, pump reference, serializer ------------------
cfdp   fdp  0 20f
cfdn   fdn  0 20f
co2p   o2p  0 20f
co2n   o2n  0 20f
rcp    iref_cp 0 10k
cl1    clkp 0 150f
cl2    clkn 0 150f
{kick}

* ---- state at the end of the previous run ------------------------------------------------
{state}

.option method={method}
.control
set filetype=binary
save all
{analysis}
.endc
.end
"""


def end_state(path):
    """.ic lines holding every node inside the blocks at its value at the end of a run. The
    coil's inner nodes stay free, since both ends of an inductor can't be held."""
    d = sr.raw(path)
    lines = []
    for name, values in d.items():
        node = name[2:-1] if name.startswith("v(") else name
        if "." not in node or "#" in node or node.startswith("xvco.xl.") or name.startswith("i("):
            continue
        lines.append(f".ic v({node})={values[-1]:.7g}")
    if len(lines) < 100:
        raise sr.BenchError(f"{path.name} holds {len(lines)} node voltages: no state to start from")
    path.unlink()
    return "\n".join(lines)


def body():
    c = sr.corner()
    where = sr.folder("powerup")
    subs = sr.subcircuits(Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text())
    if "bias" not in subs:
        raise sr.BenchError("the netlist holds no bias block")
    ports = [p.lower() for p in subs["bias"][0]]
    bias = bias_line(ports)
    npn = sr.npn_terminals(subs, [line.split() for line in [bias] + BLOCKS])
    if not npn:
        raise sr.BenchError("no npn13G2 found in the deck's blocks")

    # two transients, the second from the state at the end of the first
    state, vce, veb, waves = "", 0.0, 0.0, {}
    for run in RUNS:
        name, start = run[0], run[1]
        log = sr.run(deck(c, bias, run, state, sr.npn_measures(npn)), where, name)
        peaks = sr.npn_peaks(sr.measures(log), len(npn))
        vce, veb = max(vce, peaks[0]), max(veb, peaks[1])
        t, columns = sr.wrdata(where / f"{name}.txt", 4)
        waves[name] = (t + start, columns)
        state = end_state(where / f"{name}.raw")

    # The off state at DC, supplies up and en low. Its operating point went to NaN through
    # the kit's npn self-heating network at tt 125 C and slow -40 C, and no npn dissipates
    # with every tail off, so this deck runs with selft=0.
    off_run = ("off", T_DC, T_DC, "gear", SLOW_MAX)
    sr.run(deck(c, bias, off_run, "", "", without_self_heating(where)), where, "off")
    dc = {(k[2:-1] if k.startswith("v(") else k): v[0] for k, v in sr.raw(where / "off.raw").items()}

    def volts(node):
        if node == "0":
            return 0.0
        if node not in dc:
            raise sr.BenchError(f"the off state has no voltage at {node}")
        return dc[node]

    vce = max(vce, max(volts(cn) - volts(en) for cn, bn, en in npn))
    veb = max(veb, max(volts(en) - volts(bn) for cn, bn, en in npn))
    off = sum(abs(dc[k]) for k in ("i(vs33)", "i(vs33v)") if k in dc)
    if not all(k in dc for k in ("i(vs33)", "i(vs33v)")):
        raise sr.BenchError("the off state has no supply current")

    # starts, from the first run: its end is settled
    t, (_, itail, _, ivco) = waves["rise"]
    stop = RUNS[0][2]
    ivco = ivco - float(np.interp(T_EN, t, ivco))
    t_osc, (osc, _, _, _) = waves["fall"]
    try:
        bias_start = start_time(t, itail, T_EN, stop - SETTLED, stop)
        osc_start = start_time(t, ivco, T_EN, stop - SETTLED, stop)
        swing = swing_pp(t_osc, osc, T_OFF - SWING, T_OFF)
        bias_over = overshoot(t, itail, T_EN, HOLD, HOLD_TOL)
        osc_over = overshoot(t, ivco, T_EN, HOLD, HOLD_TOL)
    except MeasureError as error:
        raise sr.BenchError(f"start after the enable: {error}") from None
    print(f"bench: overshoot after the enable {bias_over:.3g} % on the bias block's output, "
          f"{osc_over:.3g} % on the oscillator's tail", file=sys.stderr)

    sr.figure("npn_vce_max_v", vce)
    sr.figure("npn_veb_max_v", veb)
    sr.figure("bias_start_ns", bias_start * 1e9)
    sr.figure("osc_start_ns", osc_start * 1e9)
    sr.figure("osc_swing_vppd", swing)
    sr.figure("tail_overshoot_pct", max(bias_over, osc_over))
    sr.figure("off_current_ua", off * 1e6)


if __name__ == "__main__":
    sr.main(body)
