"""The divider bench: five 2/3 cells and the level shifter at 3.5 GHz, M from the logic.

Deck: spice/divider.sp (cells cml23 x2, lvlshift, tspc23 x3, prescaler, all in transistors
at the corner), driven by a 3.5 GHz differential sine at CML level (common mode
vdd33 - 0.15 V, 0.6 V peak-to-peak differential) and an ideal 50 uA into each ibias. The
modulus comes from the logic's encoder, rtl/modulus.sv, run by d_cosim (Icarus) inside
benches/cosim/divider_seq.sv, which plays a sequence of channel values (nint, y) from a file
this bench writes; it is clocked by fdiv through an adc_bridge, and its m goes through a
dac_bridge with 0.7 ns of delay (the logic's clock-to-output plus the encoder) into the M
register, benches/decks/mreg.sp (six kit flip-flops sg13g2_dfrbp_1 on fdiv, on a supply of
their own), whose outputs drive M[5:0]. The supplies ramp up from 0 in 1 ns, so the run
includes the divider's power-up.

Sequence (49 output cycles, kept short for run time): every modulus 17 to 33 held for two
output cycles (18 to 30 in rising order, steps of +1), the transitions of the plan (31 to
32, 32 to 31, 31 to 33, 33 to 17 after a run of two, 17 to 33, 33 to 17 after a run of one),
then stretches of the MASH's own moduli from the NumPy reference (model/mash.py) for two
channels (Epicycle-Tx architecture, section Rows; findings R5, R6).

Latency: divider_seq loads entry k into the encoder's register at fdiv edge E_k (E_0 is the
edge at which its `run` output rises), the M register takes it at E_{k+1}, and the cells read
it for the output cycle from E_{k+2} to E_{k+3}: cells 3 to 5 read their bits just before
E_{k+2}, cells 1 and 2 just after it (cell 1 one input period after its mod out rises), so
an M register whose outputs change later than that (here about 0.7 ns after fdiv's edge, and
fdiv itself comes about 0.5 ns after cell 1's mod out) leaves the cycle intact. The count of
each output cycle is checked against the modulus of the entry loaded two edges before it:
the number of input cycles between consecutive fdiv rising edges, from the interpolated
zero crossings of the differential input (measure.cycle_counts). An output cycle whose count
is off, is not a whole number of input cycles within a quarter cycle, or never came (the
divider stopped) is a miscount of its modulus.

Figures:
  moduli_failed    distinct moduli 17..33 miscounted in any output cycle, held or switched
  moduli_checked   distinct moduli 17..33 exercised and never miscounted
  npn_vce_max_v    largest Vce of every npn13G2 of the divider over the whole run (power-up
                   included)
  npn_veb_max_v    largest reverse Veb of the same
  mod_delay_ps     largest delay of the mod path back into cell 2 (R17): cell 3's CMOS mod
                   out crossing vdd/2 to cell 2's differential mod in crossing 0, rising and
                   falling, through the level shifter
  fdiv_high_ns     shortest high time of fdiv (the stretched pulse) after start-up
  power_mw         both supplies of the divider (not the M register), averaged from the end
                   of start-up (25 ns) to the end of the run
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches import spicerun as sr  # noqa: E402
from benches.cosim import build as cosim  # noqa: E402
from model import mash  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIN = 3.5e9               # input frequency
TIN = 1 / FIN
STEPS = 25                # largest time step: a 25th of an input cycle (the count is of
                          # whole cycles; the fastest edges are refined by the step control)
NRST = 3                  # reset edges of divider_seq.sv (its NRST)
LATENCY = 2               # entry k loaded at E_k counts in the cycle E_{k+2} .. E_{k+3}
T_SETTLE = 25e-9          # bias mirrors and cells settle (ideal 50 uA into the gates)
LOGIC_DELAY = 0.7e-9      # the logic's clock-to-output plus the encoder, on m
MODULI = range(17, 34)


def plan():
    """The moduli in the order the bench plays them."""
    rising = [m for m in range(18, 31) for _ in range(2)]          # 18..30 held, +1 steps
    # 31 and 32 held, 31 to 32, 32 to 31, 31 to 33, 33 held, 33 to 17 after a run of two,
    # 17 held, 17 to 33, 33 to 17 after a run of one
    plan_ends = [31, 31, 32, 32, 31, 33, 33, 17, 17, 33, 17]
    stretch = []
    for word, nint, first, n in [(3172232, 25, 200, 8), (8388608 + 12345, 24, 300, 6)]:
        stretch += [int(m) for m in mash.m_sequence(word, nint, first + n)[first:]]
    return rising + plan_ends + stretch


def entry(m):
    """(nint, y code) of a modulus: nint 24 for 17..32 and 25 for 33 (y +8 coded 4'b1000)."""
    nint = 24 if m <= 32 else 25
    y = m - nint
    if not -7 <= y <= 8:
        raise sr.BenchError(f"modulus {m} is outside what the encoder can send")
    return nint, y & 0xF


def subckt(text, name):
    """(ports, body) of subcircuit `name` in a SPICE text."""
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise sr.BenchError(f"no subcircuit {name}")
    return m.group(1).split(), m.group(2)


def div_net(net):
    """The deck's name of a net of spice/divider.sp (its ports are the deck's nets)."""
    ports, _ = subckt((ROOT / "spice/divider.sp").read_text(), "divider")
    return dict(zip(ports, DIVIDER_NETS.split())).get(net, f"xd.{net}")


def port_net(cell, port):
    """The deck's name of the net on `port` of the one instance of `cell` in spice/divider.sp."""
    ports, _ = subckt((ROOT / f"spice/{cell}.sp").read_text(), cell)
    _, body = subckt((ROOT / "spice/divider.sp").read_text(), "divider")
    inst = re.findall(rf"^x\S+\s+(.*?)\s+{cell}\s*$", body, re.M | re.I)
    if len(inst) != 1:
        raise sr.BenchError(f"spice/divider.sp has {len(inst)} instances of {cell}, not one")
    return div_net(dict(zip(ports, inst[0].split()))[port])


def npn_nodes():
    """(c, b, e) of every npn13G2 of the divider as ngspice names them in this deck."""
    _, div_body = subckt((ROOT / "spice/divider.sp").read_text(), "divider")

    nodes = []
    for cell in ("cml23", "lvlshift"):
        ports, body = subckt((ROOT / f"spice/{cell}.sp").read_text(), cell)
        npn = [ln.split()[1:4] for ln in body.splitlines()
               if re.match(r"^x\S+\s", ln, re.I) and re.search(r"\bnpn13G2\b", ln)]
        for inst in re.finditer(rf"^(x\S+)\s+(.*?)\s+{cell}\s*$", div_body, re.M | re.I):
            conns = inst.group(2).split()
            pmap = dict(zip(ports, conns))
            for c, b, e in npn:
                nodes.append(tuple(div_net(pmap[n]) if n in pmap else f"xd.{inst.group(1)}.{n}"
                                   for n in (c, b, e)))
    if len(nodes) < 10:
        raise sr.BenchError(f"only {len(nodes)} npn13G2 found in the divider")
    return nodes


DIVIDER_NETS = "inp inn m0 m1 m2 m3 m4 m5 fdiv ck4 cnt_en q0 q1 q2 ib1 ib2 vdd33 vdd 0"


def vdiff(a, b):
    """An ngspice expression for v(a) - v(b), ground written as 0."""
    va = "0" if a == "0" else f"v({a})"
    vb = "0" if b == "0" else f"v({b})"
    return f"{va} - {vb}"


def kit_cells(where, names):
    """Deck lines defining the kit stdcells the bench's own decks use (the M register's
    flip-flops) unless signoff's netlist of the listed cells defines them already."""
    import os
    netlist = Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text()
    want = [n for n in names if not re.search(rf"^\.subckt\s+{n}\s", netlist, re.M | re.I)]
    if not want:
        return ""
    lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = lib.read_text()
    out = []
    for n in want:
        m = re.search(rf"^\.subckt\s+{n}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise sr.BenchError(f"the kit has no stdcell {n}")
        out.append(m.group(0))
    (where / "kit_cells.spice").write_text("* kit stdcells for the bench's decks, from " + str(lib) + "\n"
                                          + "\n".join(out) + "\n")
    return '.include "kit_cells.spice"'


def deck(c, moduli, tstop, kit=""):
    vdd, vdd33 = c["vdd"], c["vdd33"]
    step = TIN / STEPS
    meas = []
    for k, (col, base, emit) in enumerate(npn_nodes()):
        meas.append(f"let dvce{k} = {vdiff(col, emit)}")
        meas.append(f"meas tran vce{k} max dvce{k}")
        meas.append(f"let dveb{k} = {vdiff(emit, base)}")
        meas.append(f"meas tran veb{k} max dveb{k}")
    return f"""* Epicycle-Tx divider bench: {len(moduli)} moduli at {FIN / 1e9:g} GHz, M from the logic
{sr.includes("spice/divider.sp", "benches/decks/mreg.sp")}
{kit}
vs33 vdd33 0 pwl(0 0 1n {vdd33})
vs vdd 0 pwl(0 0 1n {vdd})
vsl vddl 0 pwl(0 0 1n {vdd})
ib1 vdd33 ib1 50u
ib2 vdd33 ib2 50u
* the oscillator's output, biased from vdd33 as the VCO's coupling is: it ramps up with it
binp inp 0 v = v(vdd33) * (1 - (0.15 - 0.15 * sin(2 * pi * {FIN} * time)) / {vdd33})
binn inn 0 v = v(vdd33) * (1 - (0.15 + 0.15 * sin(2 * pi * {FIN} * time)) / {vdd33})
vce cnt_en 0 0
xd {DIVIDER_NETS} divider
* fdiv's other loads: the PFD's input and the logic's clock tree
cfd fdiv 0 10f
* the M register (kit flip-flops on fdiv), reset for the first 2 ns
vrst rstn 0 pwl(0 0 2n 0 2.05n {vdd})
xmreg d0 d1 d2 d3 d4 d5 fdiv rstn m0 m1 m2 m3 m4 m5 vddl 0 mreg
* the logic: divider_seq.sv (the sequence into rtl/modulus.sv) on clk_div = fdiv
.model lg_a2d adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
.model lg_seq d_cosim simulation="ivlng" sim_args=["./divider_seq.vvp"] delay={LOGIC_DELAY}
.model lg_d2a dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
alg_in [fdiv] [fdivd] lg_a2d
alg [fdivd] [n5 n4 n3 n2 n1 n0 nrun] null lg_seq
alg_out [n0 n1 n2 n3 n4 n5 nrun] [d0 d1 d2 d3 d4 d5 run] lg_d2a
rrun run 0 1meg
.control
tran {step:.4g} {tstop:.6g} 0 {step:.4g} uic
let vin = v(inp) - v(inn)
let mi2 = v({port_net("lvlshift", "mop")}) - v({port_net("lvlshift", "mon")})
wrdata divider.txt vin v(fdiv) v(run) v({port_net("lvlshift", "mo_cmos")}) mi2
meas tran i33 avg i(vs33) from={T_SETTLE:.4g} to={tstop:.6g}
meas tran i12 avg i(vs) from={T_SETTLE:.4g} to={tstop:.6g}
{chr(10).join(meas)}
.endc
.end
"""


def check(t, vin, fdiv, run, vdd, moduli):
    """Per-modulus results: ({modulus: cycles counted right}, {modulus: cycles miscounted}), E_0's time."""
    good = {m: 0 for m in MODULI}
    bad = {m: 0 for m in MODULI}
    in_edges = measure.crossings(t, vin, 0.0)
    fd = measure.crossings(t, fdiv, vdd / 2)
    go = measure.crossings(t, run, vdd / 2)
    if len(go) == 0 or not np.any(fd < go[0]):
        for m in moduli:                      # the logic never started: nothing was counted
            bad[m] += 1
        return good, bad, None
    k0 = int(np.nonzero(fd < go[0])[0][-1])   # E_0
    need = fd[k0 + LATENCY: k0 + LATENCY + len(moduli) + 1]
    counts, distance = (measure.cycle_counts(in_edges, need) if len(need) >= 2
                        else (np.array([], int), np.array([])))
    for k, m in enumerate(moduli):
        if k < len(counts) and counts[k] == m and distance[k] < 0.25:
            good[m] += 1
        else:                                 # miscounted, not whole, or never came
            bad[m] += 1
    return good, bad, fd[k0]


def body():
    c = sr.corner()
    where = sr.folder("divider")
    moduli = plan()
    (where / "divider_seq.hex").write_text("".join(f"{(n << 4) | y:03x}\n" for n, y in map(entry, moduli)))
    cosim.build(where, "divider_seq", {"NSEQ": len(moduli)})
    cycles = (NRST + 1) * 33 + sum(moduli) + (LATENCY + 2) * 33
    tstop = T_SETTLE + cycles * TIN
    text = sr.run(deck(c, moduli, tstop, kit_cells(where, ["sg13g2_dfrbp_1"])), where, "divider", minutes=90)
    found = sr.measures(text)
    t, (vin, fdiv, run, mo3, mi2) = sr.wrdata(where / "divider.txt", 5)

    good, bad, e0 = check(t, vin, fdiv, run, c["vdd"], moduli)
    failed = [m for m in MODULI if bad[m]]
    checked = [m for m in MODULI if good[m] and not bad[m]]

    vce = [v for k, v in found.items() if re.fullmatch(r"vce\d+", k)]
    veb = [v for k, v in found.items() if re.fullmatch(r"veb\d+", k)]
    if not vce or len(vce) != len(veb) or len(vce) != len(npn_nodes()):
        raise sr.BenchError("the npn measures are missing from the log")

    if "i33" not in found or "i12" not in found:
        raise sr.BenchError("the supply currents are missing from the log")
    power = (c["vdd33"] * abs(found["i33"]) + c["vdd"] * abs(found["i12"])) * 1e3

    # the row figures first: a divider that stopped still prints its miscounts
    sr.figure("moduli_failed", len(failed))
    sr.figure("moduli_checked", len(checked))
    sr.figure("npn_vce_max_v", max(vce))
    sr.figure("npn_veb_max_v", max(veb))
    sr.figure("power_mw", power)

    late = (t > T_SETTLE) & (t < t[-1] - 1e-9)      # every mo edge with room for its answer
    after = t > T_SETTLE
    start = e0 if e0 is not None else T_SETTLE
    try:
        rise = measure.edge_delays(measure.crossings(t[late], mo3[late], c["vdd"] / 2),
                                   measure.crossings(t[after], mi2[after], 0.0), 1e-9)
        fall = measure.edge_delays(measure.crossings(t[late], mo3[late], c["vdd"] / 2, rising=False),
                                   measure.crossings(t[after], mi2[after], 0.0, rising=False), 1e-9)
        high = measure.high_times(t[t >= start], fdiv[t >= start], c["vdd"] / 2)
    except measure.MeasureError as error:
        raise sr.BenchError(f"mod path or fdiv pulse not measurable: {error}") from None
    sr.figure("mod_delay_ps", max(rise.max(), fall.max()) * 1e12)
    sr.figure("fdiv_high_ns", high.min() * 1e9)
    for m in failed:
        print(f"bench: modulus {m} miscounted in {bad[m]} of {bad[m] + good[m]} output cycles",
              file=sys.stderr)


if __name__ == "__main__":
    sr.main(body)
