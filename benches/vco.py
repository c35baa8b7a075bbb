# vco.py: oscillator bench, every band at both window ends
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from measure import MeasureError, band_table, crossings, frequency  # noqa: E402

BANDS = 32
V_LOW = 0.35
V_HIGH = 0.85
F_TOP = 3.7e9           # above band 31 at 0.85 V at every corner
STEPS_A_CYCLE = 100
START = 5e-9            # oscillator start-up from the kick, band 0 at V_LOW
VCTRL_LEVEL = 15e-9     # time after each vctrl step, for the varactor gates to settle
MEASURE = 1.2e-9        # read window at the end of each level: 3 whole cycles at 2.8 GHz
EDGE_BIT = 50e-12
EDGE_VCTRL = 100e-12
R_SOURCE = 1e3          # logic output and vctrl driver impedance


def level_time(before, after):
    """Time at a band after a step from band `before`: a unit switched in settles within
    1.5 ns, a unit switched out within 3 to 4 ns and longer when several bits move together
    (doc/notes/vco-bank-settling.md)."""
    moved = before ^ after
    if not after & moved:
        return 2.5e-9
    return 3e-9 + 1e-9 * bin(moved).count("1")


def schedule():
    """(band, vctrl, start, end) of each level. Band 0 at V_LOW from the start, the vctrl
    step, up through the bands at V_HIGH, the vctrl step back in band 31, then down through
    the bands at V_LOW, so band 0 at V_LOW is read twice: once from the operating point, once
    after a band step."""
    levels = [(0, V_LOW, 0.0, START), (0, V_HIGH, START, START + VCTRL_LEVEL)]
    t = START + VCTRL_LEVEL
    for band in range(1, BANDS):
        levels.append((band, V_HIGH, t, t + level_time(band - 1, band)))
        t = levels[-1][3]
    levels.append((BANDS - 1, V_LOW, t, t + VCTRL_LEVEL))
    t += VCTRL_LEVEL
    for band in range(BANDS - 2, -1, -1):
        levels.append((band, V_LOW, t, t + level_time(band + 1, band)))
        t = levels[-1][3]
    return levels


def pwl(values, edge):
    """PWL text that holds each (start, value) until the next start, with edges of `edge`."""
    points = [f"0 {values[0][1]:.4g}"]
    for (t0, _), (t1, v1) in zip(values, values[1:]):
        previous = float(points[-1].split()[-1])
        if v1 != previous:
            points.append(f"{t1:.6e} {previous:.4g} {t1 + edge:.6e} {v1:.4g}")
    return "pwl(" + " ".join(points) + ")"


def stimulus(c):
    """Bit and vctrl source lines of the schedule, each behind R_SOURCE."""
    levels = schedule()
    lines = []
    for k in range(5):
        values = [(t0, c["vdd"] if (band >> k) & 1 else 0.0) for band, _, t0, _ in levels]
        lines.append(f"vb{k} b{k}s 0 {pwl(values, EDGE_BIT)}")
    vctrl = pwl([(t0, v) for _, v, t0, _ in levels], EDGE_VCTRL)
    return f"vc vctrls 0 {vctrl}", lines


def circuit(c, vctrl_source, bits_on):
    """The oscillator with its loads: cell 1 of the divider on the outputs, dividing by 2
    (mod-in and program held inactive), and the buffer into the serializer's 150 fF a side.
    vctrl_source drives node vctrls; bits_on holds per bit either 0/1 or a source line."""
    vdd, vdd33 = c["vdd"], c["vdd33"]
    bits = []
    for k, bit in enumerate(bits_on):
        bits.append(bit if isinstance(bit, str) else f"vb{k} b{k}s 0 dc {vdd if bit else 0}")
        bits.append(f"rb{k} b{k}s b{k} {R_SOURCE:g}")
    bits = "\n".join(bits)
    return f"""{spicerun.includes()}

* ---- oscillator ---------------------------------------------------------------------
vvco   vdd33v 0 dc {vdd33}
{vctrl_source}
rc     vctrls vctrl {R_SOURCE:g}
ven    en     0 dc {vdd}
{bits}
iibv   vdd33v ibv dc 50u
xv     outp outn vctrl b0 b1 b2 b3 b4 en vbias ibv vdd33v 0 vco

* ---- cell 1, by 2: mod-in and program held low at CML levels -----------------------
vsup   vdd33  0 dc {vdd33}
vmip   mip    0 dc {vdd33 - 0.3}
vmin   min    0 dc {vdd33}
vpp    pp     0 dc {vdd33 - 0.3}
vpn    pn     0 dc {vdd33}
iibc   vdd33  ibc dc 50u
xc1    outp outn mip min pp pn mop mon op on ibc vdd33 0 cml23

* ---- buffer into the serializer ----------------------------------------------------
vbuf   vdd33b 0 dc {vdd33}
iibb   vdd33b ibb dc 50u
xb     outp outn bop bon ibb vdd33b 0 buf
cbp    bop    0 150f
cbn    bon    0 150f
"""


def _node(name):
    """A node name of a raw file or an op print, or None for currents and device-internal nodes."""
    name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
    if "#" in name or name.startswith("i(") or name == "time":
        return None
    return name


def operating_guess(c, where, band, vctrl=V_LOW):
    """.nodeset and .ic lines for the bench's operating point.

    ngspice finds no operating point of a deck that holds a powered cell 1 from its own
    start (doc/notes/vco-bench-op.md). Two short decks give it one: the operating point of
    the oscillator and buffer alone, and cell 1 alone powered up from 0 V with its clock
    inputs held at the oscillator's output level."""
    vdd33 = c["vdd33"]
    top = circuit(c, f"vc vctrls 0 dc {vctrl}", [(band >> k) & 1 for k in range(5)])
    alone = top.split("* ---- cell 1")[0] + "* ---- buffer" + top.split("* ---- buffer")[1]
    log = spicerun.run(f"* oscillator and buffer alone\n{alone}\n.control\nop\nprint all\n.endc\n.end\n",
                       where, "guess_vco")
    guess = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            node = _node(words[0])
            try:
                value = float(words[2])
            except ValueError:
                continue
            if node:
                guess[node] = value
    if "outp" not in guess or "xv.tp" not in guess:
        raise spicerun.BenchError("the oscillator's operating point printed no outp or tank node")
    level = {"p": guess["outp"], "n": guess["outn"]}
    cell = f"""* cell 1 alone, powered up from 0 V with its clock inputs
{spicerun.includes()}
vcp    outp   0 pwl(0 0 0.5n {level['p']:.6g})
vcn    outn   0 pwl(0 0 0.5n {level['n']:.6g})
vsup   vdd33  0 pwl(0 0 0.5n {vdd33})
vmip   mip    0 pwl(0 0 0.5n {vdd33 - 0.3})
vmin   min    0 pwl(0 0 0.5n {vdd33})
vpp    pp     0 pwl(0 0 0.5n {vdd33 - 0.3})
vpn    pn     0 pwl(0 0 0.5n {vdd33})
iibc   vdd33  ibc pwl(0 0 0.5n 50u)
xc1    outp outn mip min pp pn mop mon op on ibc vdd33 0 cml23
.control
set filetype=binary
tran 5p 3n 0 5p
write guess_cell.raw all
.endc
.end
"""
    spicerun.run(cell, where, "guess_cell")
    raw = spicerun.raw(Path(where) / "guess_cell.raw")
    held = {}
    for name, values in raw.items():
        node = _node(name)
        if node and (node.startswith("xc1.") or node in ("mop", "mon", "op", "on", "ibc")):
            held[node] = float(values[-1])
    if not held:
        raise spicerun.BenchError("cell 1's power-up deck gave no node voltages")
    # cell 1's nodes are held at their powered-up levels through the operating point and let
    # go at t = 0; the oscillator's and buffer's nodes only get a first guess
    return ("\n.nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(guess.items())) +
            "\n.ic " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(held.items())))


def npn_groups(top):
    """(c, b, e) node names of every npn13G2 of the oscillator itself."""
    subs = spicerun.subcircuits(Path(spicerun.signoff_env("SIGNOFF_NETLIST")).read_text())
    lines = [line.split() for line in spicerun._logical_lines(top) if line.lower().startswith("x")]
    core = [n for n in spicerun.npn_terminals(subs, lines) if any(x.startswith("xv.") for x in n)]
    if len(core) < 2:
        raise spicerun.BenchError(f"found {len(core)} oscillator npn: not the netlist this bench expects")
    return core


def sweep(c, where):
    """One transient of the whole schedule; returns (raw vectors, oscillator npn)."""
    vctrl, bits = stimulus(c)
    top = circuit(c, vctrl, bits)
    core = npn_groups(top)
    nodes = sorted({n for trio in core for n in trio if n != "0"} | {"xv.tp", "xv.tn", "vctrl"})
    vectors = " ".join(f"v({n})" for n in nodes) + " i(vvco)"
    step = 1.0 / (STEPS_A_CYCLE * F_TOP)
    stop = schedule()[-1][3]
    deck = f"""* oscillator bench, corner {c['name']}
{top}
{operating_guess(c, where, schedule()[0][0])}
ikick  xv.tp  0 pulse(0 1m 0.1n 0.1n 0.1n 0.2n)
.control
set filetype=binary
save {vectors}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
write sweep.raw {vectors}
rusage time
.endc
.end
"""
    spicerun.run(deck, where, "sweep", minutes=45)
    path = Path(where) / "sweep.raw"
    return spicerun.raw(path), core


def level_table(t, vd):
    """f[band, 0 or 1] at V_LOW and V_HIGH from the end of each level (the later read where a
    level comes twice), the record of every level, and band 0 at V_LOW read from the start."""
    table = np.full((BANDS, 2), np.nan)
    trace = []
    for band, v, t0, t1 in schedule():
        try:
            f = frequency(t, vd, t1 - MEASURE, t1)
        except MeasureError as error:
            raise spicerun.BenchError(f"band {band} at {v} V: {error}") from None
        table[band, 0 if v == V_LOW else 1] = f
        trace.append((band, v, t0, t1, f))
    return table, trace, trace[0][4]


def body():
    c = spicerun.corner()
    where = spicerun.folder("vco")
    data, core = sweep(c, where)
    t = data["time"]
    table, trace, first = level_table(t, data["v(xv.tp)"] - data["v(xv.tn)"])

    vce = veb = 0.0
    for cn, bn, en in core:
        v = {n: (data[f"v({n})"] if n != "0" else 0.0) for n in (cn, bn, en)}
        vce = max(vce, float(np.max(v[cn] - v[en])))
        veb = max(veb, float(np.max(v[en] - v[bn])))

    np.savetxt(Path(where) / "bands.txt", np.column_stack([np.arange(BANDS), table / 1e9]),
               fmt=["%d", "%.6f", "%.6f"], header=f"band f_ghz_at_{V_LOW}V f_ghz_at_{V_HIGH}V")
    with open(Path(where) / "levels.txt", "w") as out:
        out.write("# band vctrl_v start_ns end_ns f_ghz (read over the last "
                  f"{MEASURE * 1e9:g} ns)\n")
        for band, v, t0, t1, f in trace:
            out.write(f"{band:2d} {v:.2f} {t0 * 1e9:8.3f} {t1 * 1e9:8.3f} {f / 1e9:.6f}\n")

    edges = crossings(t, data["v(xv.tp)"] - data["v(xv.tn)"])
    np.savetxt(Path(where) / "cycles.txt", np.column_stack([edges[1:] * 1e9, 1e-9 / np.diff(edges)]),
               fmt="%.4f %.6f", header="time_ns f_ghz, cycle by cycle from the tank's rising zero crossings")

    try:
        # one step per band: the bank step is read at V_LOW
        got = band_table([V_LOW, V_HIGH], table, lo=V_LOW, mid=V_LOW, hi=V_HIGH)
    except MeasureError as error:
        raise spicerun.BenchError(f"band table: {error}") from None
    spicerun.figure("f_low_ghz", got["f_low"] / 1e9)
    spicerun.figure("f_high_ghz", got["f_high"] / 1e9)
    spicerun.figure("overlap_min", got["overlap_min"])
    spicerun.figure("span_steps_min", got["span_steps_min"])
    spicerun.figure("bank_step_max_lsb", got["step_max_lsb"])
    spicerun.figure("kvco_mhz_v", (table[16, 1] - table[16, 0]) / (V_HIGH - V_LOW) / 1e6)
    spicerun.figure("settle_error_mhz", abs(table[0, 0] - first) / 1e6)
    spicerun.figure("npn_vce_max_v", vce)
    spicerun.figure("npn_veb_max_v", max(0.0, veb))
    spicerun.figure("power_mw", -float(np.mean(data["i(vvco)"][t >= START])) * c["vdd33"] * 1e3)
    (Path(where) / "sweep.raw").unlink()


if __name__ == "__main__":
    spicerun.main(body)
