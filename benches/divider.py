# ==============================================================================
# divider.py: divider bench at 3.5 GHz, moduli from the logic
# ==============================================================================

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

# ==============================================================================
# Stimulus
# ==============================================================================

FIN       = 3.5e9         # input frequency, above the band's top at every corner
TIN       = 1 / FIN
# largest step, a fraction of an input cycle: the npn peaks need a 25th (a 20th read Vce
# 10 mV low); the transitions bench reads counts alone, which came out the same at a 20th
STEPS     = {"divider": 25, "divtrans": 20, "divider_mash": 25}
RS_TANK   = 150.0         # source resistance a side: half the tank's 300 Ohm at resonance
NRST      = 3             # reset edges of divider_seq.sv
LATENCY   = 1             # entry k loaded at fdiv edge E_k counts in the cycle E_{k+1} .. E_{k+2}
TAIL      = 4             # input cycles kept past the last checked fdiv edge
T_RAMP    = 1e-9          # supply ramp from 0
T_SETTLE  = 25e-9         # replica and cells settled: npn stress, input and power after it
C_M_WIRE  = 8e-15         # estimated wire load of each M bit, logic to divider
C_FF_LOAD = 12e-15        # the flip-flop's load in its own deck: wire and one cell's inputs
INPUT_RUN = 6e-9          # the input network's own run: settled after 3 ns
MODULI    = range(17, 34)

# The oscillator's smallest output: 0.26 V differential peak at cell 1's input, at the slow
# corner in band 0. The bench drives cell 1 at exactly that floor through the oscillator's
# own coupling network, whatever the corner.
VIN_FLOOR = 0.26

# ==============================================================================
# Sequences
# ==============================================================================

# 31 to 32, 31 to 33, 33 to 17 after a run of one, 17 to 33, and 33 to 17 after a run of
# two; the divider bench plays 18 to 30 in rising order ahead of them, so every modulus is
# switched into
TRANSITIONS = [31, 32, 31, 33, 17, 33, 33, 17]

MASH_WORD, MASH_NINT, MASH_LENGTH = 3172232, 25, 4096


def plan(mode):
    """The moduli in the order the bench plays them."""
    if mode == "divtrans":
        return list(TRANSITIONS)
    if mode == "divider_mash":
        return [int(m) for m in mash.m_sequence(MASH_WORD, MASH_NINT, MASH_LENGTH + 1)[1:]]
    return list(range(18, 31)) + TRANSITIONS


def entry(m):
    """(nint, y code) of a modulus: nint 24 for 17..32 and 25 for 33 (y +8 coded 4'b1000)."""
    nint = 24 if m <= 32 else 25
    y = m - nint
    if not -7 <= y <= 8:
        raise sr.BenchError(f"modulus {m} is outside what the encoder can send")
    return nint, y & 0xF


def tail_cycles(moduli):
    """Input cycles from the logic's leaving reset (edge E_0) to past the last checked edge:
    the cycle E_0 .. E_1 at the reset modulus N_int, then the sequence."""
    return entry(moduli[0])[0] + sum(moduli) + TAIL


# ==============================================================================
# Netlist helpers
# ==============================================================================

DIVIDER_NETS = "inp inn m0 m1 m2 m3 m4 m5 fdiv ck4 cnt_en q0 q1 q2 q3 q4 ib1 ib2 vdd33 vdd 0"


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
            pmap = dict(zip(ports, inst.group(2).split()))
            for c, b, e in npn:
                nodes.append(tuple(div_net(pmap[n]) if n in pmap else f"xd.{inst.group(1)}.{n}"
                                   for n in (c, b, e)))
    if len(nodes) < 10:
        raise sr.BenchError(f"only {len(nodes)} npn13G2 found in the divider")
    return nodes


def vdiff(a, b):
    """An ngspice expression for v(a) - v(b), ground written as 0."""
    va = "0" if a == "0" else f"v({a})"
    vb = "0" if b == "0" else f"v({b})"
    return f"{va} - {vb}"


def kit_cells(where, names):
    """Deck lines defining the kit stdcells the bench's decks use, unless signoff's netlist
    of the listed cells defines them already."""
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


# ==============================================================================
# Decks
# ==============================================================================

def coupling(vsup):
    """The oscillator's output network up to cell 1's input: tank sides tp, tn, 0.15 pF of
    cap_cmim to inp, inn, and 2 kOhm rppd bias feeds from a replica at about vdd33 - 0.15 V."""
    return f"""* replica of cell 1's input level, as the oscillator makes it
iosc {vsup} ibo 50u
xmbo ibo ibo 0 0 sg13_hv_nmos w=2u l=1u
xmr vrep ibo 0 0 sg13_hv_nmos w=2u l=1u
xrr {vsup} vrep 0 rppd w=1u l=9.5u
xcr vrep 0 cap_cmim w=20u l=20u
* coupling to cell 1
xco1 tp inp cap_cmim w=10u l=10u
xco2 tn inn cap_cmim w=10u l=10u
xro1 inp vrep 0 rppd w=0.5u l=3.8u
xro2 inn vrep 0 rppd w=0.5u l=3.8u
cwi1 inp 0 8f
cwi2 inn 0 8f"""


def flipflop_deck(c):
    """One kit flip-flop clocked as the M register is, its output loaded as an M bit."""
    vdd = c["vdd"]
    return f"""* M register flip-flop: clock to output at the corner
{sr.includes()}
.include "kit_cells.spice"
vs vdd 0 {vdd}
vck ckr 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rck ckr ck 100
vd d 0 pulse(0 {vdd} 3.5n 50p 50p 4.95n 10n)
xf q qn ck d vdd vdd 0 sg13g2_dfrbp_1
cq q 0 {C_FF_LOAD:.4g}
.control
* q rises after the clock edge at 6 ns and falls after the one at 11 ns
tran 2p 12n
wrdata ff.txt v(ck) v(q)
.endc
.end
"""


def input_deck(c, amp):
    """Cell 1 behind the coupling network, driven at a trial amplitude, for the tank
    amplitude that gives the floor (the cell's latches have no operating point for an .ac)."""
    vdd33 = c["vdd33"]
    return f"""* divider input network: tank to cell 1's input
{sr.includes()}
vs33 vdd33 0 pwl(0 0 {T_RAMP:.4g} {vdd33})
ib1 vdd33 ib1 50u
btp tps 0 v = v(vdd33) + {amp:g} * sin(2 * pi * {FIN:g} * time)
btn tns 0 v = v(vdd33) - {amp:g} * sin(2 * pi * {FIN:g} * time)
rsp tps tp {RS_TANK:g}
rsn tns tn {RS_TANK:g}
{coupling("vdd33")}
xc1 inp inn vdd33 mn vdd33 pn op1 on1 o1p o1n ib1 vdd33 0 cml23
bmn mn 0 v = v(vdd33) - 0.3
bpn pn 0 v = v(vdd33) - 0.3
.control
tran {TIN / 50:.4g} {INPUT_RUN:.4g} 0 {TIN / 50:.4g} uic
wrdata input.txt v(inp) - v(inn)
.endc
.end
"""


def main_deck(c, moduli, tstop, kit, source_amp, ff, steps):
    vdd, vdd33 = c["vdd"], c["vdd33"]
    step = TIN / steps
    tail = tail_cycles(moduli) * TIN
    mo_cmos, mop, mon = (port_net("lvlshift", port) for port in ("mo_cmos", "mop", "mon"))
    clocks = [div_net(n) for n in ("o1p", "o1n", "o2p", "o2n")]
    nodes = {"inp", "inn", "fdiv", "run", mo_cmos, mop, mon, *clocks} | {n for npn in npn_nodes() for n in npn}
    save = " ".join(f"v({n})" for n in sorted(nodes - {"0"}))
    meas = []
    for k, (col, base, emit) in enumerate(npn_nodes()):
        meas += [f"let dvce{k} = {vdiff(col, emit)}", f"meas tran vce{k} max dvce{k} from={T_SETTLE:.4g}",
                 f"let dveb{k} = {vdiff(emit, base)}", f"meas tran veb{k} max dveb{k} from={T_SETTLE:.4g}"]
    mbits = "\n".join(f"rm{k} md{k} m{k} {ff['rout']:.4g}\ncwm{k} m{k} 0 {C_M_WIRE:.4g}" for k in range(6))
    return f"""* divider bench: {len(moduli)} moduli at {FIN / 1e9:g} GHz, M from the logic
{sr.includes("spice/divider.sp")}
{kit}

* supplies; the oscillator's network has its own, so the divider's power is its own
vs33 vdd33 0 pwl(0 0 {T_RAMP:.4g} {vdd33})
vs vdd 0 pwl(0 0 {T_RAMP:.4g} {vdd})
vso vosc 0 pwl(0 0 {T_RAMP:.4g} {vdd33})
ib1 vdd33 ib1 50u
ib2 vdd33 ib2 50u

* the oscillator's tank, through its resistance, at the floor amplitude at cell 1
btp tps 0 v = v(vosc) + {source_amp:.5g} * sin(2 * pi * {FIN:g} * time)
btn tns 0 v = v(vosc) - {source_amp:.5g} * sin(2 * pi * {FIN:g} * time)
rsp tps tp {RS_TANK:g}
rsn tns tn {RS_TANK:g}
{coupling("vosc")}

* divider and its loads
vce cnt_en 0 0
xd {DIVIDER_NETS} divider
cfd fdiv 0 10f

* logic: divider_seq.sv into rtl/modulus.sv on clk_div = fdiv; the encoder's register is the
* M register, its outputs delayed by the kit flip-flop's clock to output at this corner
.model lg_a2d adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
.model lg_seq d_cosim simulation="ivlng" sim_args=["./divider_seq.vvp"] delay={ff['delay']:.4g}
.model lg_d2a dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p
alg_in [fdiv] [fdivd] lg_a2d
alg [fdivd] [n5 n4 n3 n2 n1 n0 nrun] null lg_seq
alg_out [n0 n1 n2 n3 n4 n5 nrun] [md0 md1 md2 md3 md4 md5 run] lg_d2a
rrun run 0 1meg

* M bits through the flip-flop's output resistance
{mbits}

* KLU gave the same figures in 0.8 of the time; it breaks .noise, which this deck never runs
.option klu

.control
set xtrtol=7

* only the vectors read below: a whole-deck record costs 12 % of the run time
save {save} i(vs33) i(vs)

* run ends a fixed count of input cycles after the logic leaves reset
stop when v(run) > {vdd / 2:.4g}
tran {step:.4g} {tstop:.6g} 0 {step:.4g} uic
let started = time[length(time) - 1]
if started < {tstop * 0.999:.6g}
  delete all
  let finish = started + {tail:.6g}
  stop when time > $&finish
  resume
end
rusage trantime tranpoints traniter
let vin = v(inp) - v(inn)
let mi2 = v({mop}) - v({mon})
let o1 = v({clocks[0]}) - v({clocks[1]})
let o2 = v({clocks[2]}) - v({clocks[3]})
wrdata divider.txt vin v(fdiv) v(run) v({mo_cmos}) mi2 o1 o2
meas tran i33 avg i(vs33) from={T_SETTLE:.4g}
meas tran i12 avg i(vs) from={T_SETTLE:.4g}
{chr(10).join(meas)}
.endc
.end
"""


# ==============================================================================
# Measurements
# ==============================================================================

def clock_to_output(t, clock, q, vdd):
    """(largest clock-to-output delay, largest 10-90 % output edge) of a flip-flop record:
    each output edge, rising and falling, against the last rising clock edge before it."""
    edges = measure.crossings(t, clock, vdd / 2)
    delays, slopes = [], []
    for rising in (True, False):
        low, high = (0.1, 0.9) if rising else (0.9, 0.1)
        mid = measure.crossings(t, q, vdd / 2, rising)
        for e in mid:
            before = edges[edges < e]
            start = measure.crossings(t, q, low * vdd, rising)
            end = measure.crossings(t, q, high * vdd, rising)
            start, end = start[start <= e], end[end >= e]
            if len(before) == 0 or len(start) == 0 or len(end) == 0:
                raise measure.MeasureError("an output edge without its clock edge or its whole swing")
            delays.append(e - before[-1])
            slopes.append(end[0] - start[-1])
    if len(delays) < 2:
        raise measure.MeasureError("the output did not both rise and fall")
    return max(delays), max(slopes)


def mod_window(t, o1, o2, mi2):
    """(setup, hold) of cell 2's mod latch on its mod in mi2: the latch is open while cell 2's
    clock o1 is low and closes on the o1 rising edge that ends a high phase of cell 2's
    output o2, the last o1 rise before each o2 fall."""
    clock = measure.crossings(t, o1, 0.0)
    closes = [clock[clock < f][-1] for f in measure.crossings(t, o2, 0.0, rising=False) if np.any(clock < f)]
    if not closes:
        raise measure.MeasureError("cell 2's output never fell after a clock edge")
    return measure.capture_window(closes, measure.crossings(t, mi2, 0.0),
                                  measure.crossings(t, mi2, 0.0, rising=False))


def flipflop(where, c):
    """Clock to output and output resistance (from the slower edge into its load) of the kit
    flip-flop at the corner, and the logic's delay that reproduces that clock to output
    behind the bench's M-bit resistance and wire."""
    sr.run(flipflop_deck(c), where, "flipflop", minutes=5)
    t, (ck, q) = sr.wrdata(where / "ff.txt", 2)
    try:
        tcq, edge = clock_to_output(t, ck, q, c["vdd"])
    except measure.MeasureError as error:
        raise sr.BenchError(f"flip-flop deck: {error}") from None
    if tcq > 1e-9:
        raise sr.BenchError(f"flip-flop clock to output {tcq:.3g} s, over 1 ns")
    rout = edge / (2.2 * C_FF_LOAD)
    delay = max(1e-12, tcq - 0.69 * rout * (C_M_WIRE + 4e-15) - 10e-12)
    return {"tcq": tcq, "rout": rout, "delay": delay}


def source_amplitude(where, c):
    """Amplitude a side of the tank source that puts VIN_FLOOR differential peak on cell 1."""
    trial = 0.3
    sr.run(input_deck(c, trial), where, "input", minutes=5)
    t, (vin,) = sr.wrdata(where / "input.txt", 1)
    try:
        peak = measure.swing_pp(t, vin, INPUT_RUN / 2, INPUT_RUN) / 2
    except measure.MeasureError as error:
        raise sr.BenchError(f"cell 1's input not measurable: {error}") from None
    return trial * VIN_FLOOR / peak


def check(t, vin, fdiv, run, vdd, moduli):
    """({modulus: cycles counted right}, {modulus: cycles miscounted}, E_0's time)."""
    good = {m: 0 for m in MODULI}
    bad = {m: 0 for m in MODULI}
    in_edges = measure.crossings(t, vin, 0.0)
    fd = measure.crossings(t, fdiv, vdd / 2)
    # an fdiv edge past the last input edge cannot be counted: its cycle never came
    fd = fd[fd <= in_edges[-1]] if len(in_edges) else fd[:0]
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


# ==============================================================================
# Bench
# ==============================================================================

def body():
    mode = sys.argv[1] if len(sys.argv) > 1 else "divider"
    if mode not in ("divider", "divtrans", "divider_mash"):
        raise sr.BenchError(f"unknown mode {mode}")
    c = sr.corner()
    where = sr.folder("divider")
    moduli = plan(mode)
    kit = kit_cells(where, ["sg13g2_dfrbp_1"])
    if not kit:
        (where / "kit_cells.spice").write_text("* the listed cells define the kit flip-flop\n")

    ff = flipflop(where, c)
    amp = source_amplitude(where, c)
    print(f"bench: flip-flop clock to output {ff['tcq'] * 1e12:.1f} ps, output {ff['rout']:.0f} Ohm; "
          f"tank source {amp * 1e3:.1f} mV a side", file=sys.stderr)

    (where / "divider_seq.hex").write_text("".join(f"{(n << 4) | y:03x}\n" for n, y in map(entry, moduli)))
    cosim.build(where, "divider_seq", {"NSEQ": len(moduli)})
    # ceiling for a divider that never leaves reset: start-up and reset edges at M = 0 and
    # N_int, the sequence, then the edge that ends it
    cycles = (NRST + 2) * 26 + sum(moduli) + 8
    tstop = 5 * T_RAMP + cycles * TIN
    limit = {"divider": 60, "divtrans": 30, "divider_mash": 1500}[mode]
    text = sr.run(main_deck(c, moduli, tstop, kit, amp, ff, STEPS[mode]), where, "divider", minutes=limit)
    found = sr.measures(text)
    cost = dict(re.findall(r"^Transient (analysis time|timepoints|iterations) = ([0-9.eE+-]+)", text, re.M))
    if len(cost) != 3:
        raise sr.BenchError("ngspice's transient statistics are missing from the log")
    print(f"bench: transient {float(cost['analysis time']):.0f} s of CPU, {int(cost['timepoints'])} points, "
          f"{int(cost['iterations'])} iterations", file=sys.stderr)
    t, (vin, fdiv, run, mo3, mi2, o1, o2) = sr.wrdata(where / "divider.txt", 7)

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

    # row figures first: a divider that stopped still prints its miscounts
    sr.figure("moduli_failed", len(failed))
    sr.figure("moduli_checked", len(checked))
    sr.figure("npn_vce_max_v", max(vce))
    sr.figure("npn_veb_max_v", max(0.0, max(veb)))
    sr.figure("power_mw", power)

    for m in failed:
        print(f"bench: modulus {m} miscounted in {bad[m]} of {bad[m] + good[m]} output cycles",
              file=sys.stderr)

    try:
        peak = measure.swing_pp(t, vin, T_SETTLE, t[-1]) / 2
    except measure.MeasureError as error:
        raise sr.BenchError(f"cell 1's input not measurable: {error}") from None
    if abs(peak / VIN_FLOOR - 1) > 0.15:
        raise sr.BenchError(f"cell 1's input is {peak:.3f} V differential peak, not the floor {VIN_FLOOR} V")
    sr.figure("input_peak_v", peak)

    # the mod path, fdiv's pulse and cell 2's mod window exist only in a divider that counts;
    # a stopped one has failed its moduli above, and these figures are then left out
    start = e0 if e0 is not None else T_SETTLE
    late = (t > T_SETTLE) & (t < t[-1] - 1e-9)
    after = t > T_SETTLE
    try:
        rise = measure.edge_delays(measure.crossings(t[late], mo3[late], c["vdd"] / 2),
                                   measure.crossings(t[after], mi2[after], 0.0), 1e-9)
        fall = measure.edge_delays(measure.crossings(t[late], mo3[late], c["vdd"] / 2, rising=False),
                                   measure.crossings(t[after], mi2[after], 0.0, rising=False), 1e-9)
        high = measure.high_times(t[t >= start], fdiv[t >= start], c["vdd"] / 2)
        setup, hold = mod_window(t[after], o1[after], o2[after], mi2[after])
    except measure.MeasureError as error:
        if not failed:
            raise sr.BenchError(f"mod path, fdiv pulse or mod window not measurable: {error}") from None
        print(f"bench: mod path, fdiv pulse or mod window not measurable: {error}", file=sys.stderr)
        return
    sr.figure("mod_delay_ps", max(rise.max(), fall.max()) * 1e12)
    sr.figure("fdiv_high_ns", high.min() * 1e9)
    sr.figure("mod_setup_ps", setup * 1e12)
    sr.figure("mod_hold_ps", hold * 1e12)

if __name__ == "__main__":
    sr.main(body)
