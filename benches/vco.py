# ==============================================================================
# vco.py: oscillator bench, every band at both window ends
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from measure import MeasureError, band_table, crossings  # noqa: E402

BANDS = 32
V_LOW = 0.35
V_HIGH = 0.85
F_TOP = 3.7e9           # above band 31 at 0.85 V at every corner
STEPS_A_CYCLE = 50
READ = 3                # whole cycles a read
SETTLED = 1.0e6         # largest spread of the read cycles' own frequencies
EDGE_BIT = 50e-12
EDGE_VCTRL = 100e-12
R_SOURCE = 1e3          # logic output and vctrl driver impedance
GATE_LEFT = 0.1         # a level ends when the next switch gate has moved this share of vdd33

# band order
# Reflected Gray code from band 16 down to band 0. Each step moves one bit, the one-unit bit
# moves most often, and the single step of bit 4 switches its sixteen units in.
ORDER = [k ^ (k >> 1) ^ 16 for k in range(BANDS)]

# level times, by the bit that moves
# A unit switched out settles slowly, because the switch's channel charge drives its nodes
# below vss and holds the switch on until the 20 kOhm resistors drain it. Bit 4 never
# switches out in this order. Every level must hold READ whole cycles after its own switch
# gate passes mid-rail, spread within SETTLED. The in-steps, the start-up and the last level
# carry what slow 125 C needed, where the level shift's weak pull-up delays the switch gate
# by up to 1.9 ns. The out-steps of bits 0 and 1 carry what tt 27 C and fast -40 C needed.
START = 6.0e-9                                      # start-up from the kick
OUT = [3.9e-9, 4.1e-9, 4.9e-9, 5.6e-9]              # units switched out
IN = [2.25e-9, 2.0e-9, 2.75e-9, 3.1e-9, 4.0e-9]     # units switched in
TAIL = 0.8e-9                                       # last level: no next step to read into


def dwell(before, after):
    """Time from the step into band `after` to the next step."""
    bit = (before ^ after).bit_length() - 1
    return OUT[bit] if after >> bit & 1 else IN[bit]


def schedule():
    """(band, start) of every level of one sweep, and the sweep's end."""
    levels = [(ORDER[0], 0.0)]
    t = START
    for before, after in zip(ORDER, ORDER[1:]):
        levels.append((after, t))
        t += dwell(before, after)
    return levels, t + TAIL


def pwl(values, edge):
    """PWL text that holds each (start, value) until the next start, with edges of `edge`."""
    points = [f"0 {values[0][1]:.4g}"]
    for (t0, _), (t1, v1) in zip(values, values[1:]):
        previous = float(points[-1].split()[-1])
        if v1 != previous:
            points.append(f"{t1:.6e} {previous:.4g} {t1 + edge:.6e} {v1:.4g}")
    return "pwl(" + " ".join(points) + ")"


def stimulus(c):
    """Bit source lines of one sweep."""
    levels, _ = schedule()
    return [f"vb{k} b{k}s 0 " + pwl([(t0, c["vdd"] if band >> k & 1 else 0.0) for band, t0 in levels], EDGE_BIT)
            for k in range(5)]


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


# cell 1's power-up decks already run, by deck text: the end level of each of its nodes
POWERED = {}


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
    # The oscillator's DC output levels do not move with vctrl to six digits, so both window
    # ends write the same deck. A deck already run in this process is not run again.
    held = POWERED.get(cell)
    if held is None:
        spicerun.run(cell, where, "guess_cell")
        raw = spicerun.raw(Path(where) / "guess_cell.raw")
        held = {}
        for name, values in raw.items():
            node = _node(name)
            if node and (node.startswith("xc1.") or node in ("mop", "mon", "op", "on", "ibc")):
                held[node] = float(values[-1])
        if not held:
            raise spicerun.BenchError("cell 1's power-up deck gave no node voltages")
        POWERED[cell] = held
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


def sweep(c, vctrl):
    """One transient through every band at a held vctrl; returns the raw vectors and the
    oscillator's npn."""
    where = spicerun.folder(f"vco_{vctrl:g}V")
    top = circuit(c, f"vc vctrls 0 dc {vctrl}", stimulus(c))
    core = npn_groups(top)
    nodes = sorted({n for trio in core for n in trio if n != "0"} |
                   {"xv.tp", "xv.tn", "vctrl"} | {f"xv.g{k}" for k in range(5)})
    vectors = " ".join(f"v({n})" for n in nodes) + " i(vvco)"
    step = 1.0 / (STEPS_A_CYCLE * F_TOP)
    _, stop = schedule()
    deck = f"""* oscillator bench at vctrl {vctrl} V, corner {c['name']}
{top}
{operating_guess(c, where, ORDER[0], vctrl)}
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
    spicerun.run(deck, where, "sweep", minutes=30)
    path = where / "sweep.raw"
    data = spicerun.raw(path)
    path.unlink()
    return data, core


def departure(t, gate, after, vdd33, share=GATE_LEFT):
    """Time at which a switch gate first moves `share` of vdd33 from the rail it held just
    before `after`."""
    held = gate[max(np.searchsorted(t, after) - 1, 0)]
    moved = np.nonzero((t > after) & (np.abs(gate - held) > share * vdd33))[0]
    if not moved.size:
        raise spicerun.BenchError(f"a switch gate did not move after the step at {after * 1e9:.3f} ns")
    return t[moved[0]]


def levels_of(t, data, vdd33):
    """(band, start, switched, end) of every level. The step's own switch gate is past
    mid-rail at `switched`, and the level is read up to `end`, where the next step's gate
    leaves its rail, since the tank holds the old band until then."""
    levels, stop = schedule()
    out = []
    previous = None
    for (band, t0), (after, t1) in zip(levels, levels[1:] + [(None, stop)]):
        switched = t0
        if previous is not None:
            bit = (band ^ previous).bit_length() - 1
            switched = departure(t, data[f"v(xv.g{bit})"], t0, vdd33, 0.5)
        end = stop
        if after is not None:
            bit = (band ^ after).bit_length() - 1
            end = departure(t, data[f"v(xv.g{bit})"], t1, vdd33)
        out.append((band, t0, switched, end))
        previous = band
    return out


def level_table(edges, levels):
    """(band, start, switched, end, f, spread) of every level: f over the last READ whole
    cycles before its end, and spread the largest minus the smallest frequency of those
    cycles one by one. A level whose spread exceeds SETTLED has not settled."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise spicerun.BenchError("the tank's crossings are not a rising sequence of times")
    found = []
    for band, t0, switched, end in levels:
        last = np.searchsorted(edges, end, side="right") - 1
        first = last - READ
        if first < 0 or edges[first] < t0:
            raise spicerun.BenchError(f"band {band}: fewer than {READ} whole cycles between "
                                      f"{t0 * 1e9:.3f} and {end * 1e9:.3f} ns")
        if edges[first] < switched:
            raise spicerun.BenchError(f"band {band}: its switch gate passed mid-rail at "
                                      f"{switched * 1e9:.3f} ns, after its read began")
        cycles = 1.0 / np.diff(edges[first:last + 1])
        spread = float(cycles.max() - cycles.min())
        if spread > SETTLED:
            raise spicerun.BenchError(f"band {band}: not settled, its last {READ} cycles spread over "
                                      f"{spread / 1e6:.3f} MHz (at most {SETTLED / 1e6:g})")
        found.append((band, t0, switched, end, READ / (edges[last] - edges[first]), spread))
    return found


def body():
    c = spicerun.corner()
    where = spicerun.folder("vco")

    # both window ends, one after the other: signoff gives a bench point one core
    runs = [sweep(c, v) for v in (V_LOW, V_HIGH)]

    table = np.full((BANDS, 2), np.nan)
    vce = veb = 0.0
    power = []
    records = []

    # levels, npn stress, supply
    for column, (vctrl, (data, core)) in enumerate(zip((V_LOW, V_HIGH), runs)):
        t = data["time"]
        vd = data["v(xv.tp)"] - data["v(xv.tn)"]
        edges = crossings(t, vd)
        np.savetxt(where / f"cycles_{vctrl:g}V.txt", np.column_stack([edges[1:] * 1e9, 1e-9 / np.diff(edges)]),
                   fmt="%.5f %.6f", header="time_ns f_ghz, cycle by cycle from the tank's rising zero crossings")
        bounds = levels_of(t, data, c["vdd33"])
        try:
            read = level_table(edges, bounds)
        except spicerun.BenchError as error:
            np.savetxt(where / f"bounds_{vctrl:g}V.txt", np.array(bounds) * [1, 1e9, 1e9, 1e9],
                       fmt=["%d", "%.3f", "%.3f", "%.3f"], header="band start_ns switched_ns read_end_ns")
            raise spicerun.BenchError(f"at {vctrl:g} V, {error}") from None
        for band, t0, switched, end, f, spread in read:
            table[band, column] = f
            records.append((band, vctrl, t0, switched, end, f, spread))
        for cn, bn, en in core:
            v = {n: (data[f"v({n})"] if n != "0" else 0.0) for n in (cn, bn, en)}
            vce = max(vce, float(np.max(v[cn] - v[en])))
            veb = max(veb, float(np.max(v[en] - v[bn])))
        power.append(-float(np.mean(data["i(vvco)"][t >= START])) * c["vdd33"] * 1e3)

    # records
    np.savetxt(where / "bands.txt", np.column_stack([np.arange(BANDS), table / 1e9]),
               fmt=["%d", "%.6f", "%.6f"], header=f"band f_ghz_at_{V_LOW}V f_ghz_at_{V_HIGH}V")
    with open(where / "levels.txt", "w") as out:
        out.write("# band vctrl_v start_ns switched_ns read_end_ns f_ghz spread_mhz "
                  f"(switched: own gate at mid-rail; f over the last {READ} whole cycles, "
                  "spread of their cycle-by-cycle frequencies)\n")
        for band, v, t0, switched, end, f, spread in records:
            out.write(f"{band:2d} {v:.2f} {t0 * 1e9:8.3f} {switched * 1e9:8.3f} {end * 1e9:8.3f} "
                      f"{f / 1e9:.6f} {spread / 1e6:.3f}\n")

    # figures
    try:
        got = band_table([V_LOW, V_HIGH], table, lo=V_LOW, mid=V_LOW, hi=V_HIGH)
    except MeasureError as error:
        raise spicerun.BenchError(f"band table: {error}") from None
    spicerun.figure("f_low_ghz", got["f_low"] / 1e9)
    spicerun.figure("f_high_ghz", got["f_high"] / 1e9)
    spicerun.figure("overlap_min", got["overlap_min"])
    spicerun.figure("span_steps_min", got["span_steps_min"])
    spicerun.figure("bank_step_max_lsb", got["step_max_lsb"])
    spicerun.figure("kvco_mhz_v", (table[16, 1] - table[16, 0]) / (V_HIGH - V_LOW) / 1e6)
    spicerun.figure("npn_vce_max_v", vce)
    spicerun.figure("npn_veb_max_v", max(0.0, veb))
    spicerun.figure("power_mw", float(np.mean(power)))


if __name__ == "__main__":
    spicerun.main(body)
