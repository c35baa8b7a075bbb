# ==============================================================================
# buffer.py: output buffer on the oscillator's network
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from measure import MeasureError, crossings, duty_error_pct, frequency, swing_pp  # noqa: E402

# operating point
VCTRL     = 0.6
VFORCE    = 30            # vforce DAC code, 0.60 V
F_MAX     = 3.4e9         # highest frequency the time step must follow

# band search at VCTRL
BANDS         = 32
F_CENTRE      = 3.125e9   # middle of the output range, 3.0625 to 3.1875 GHz
FIRST_BAND    = 16
BAND_RATE     = 0.0117    # share of 1/f^2 one band removes, tt mean; a wrong value costs runs, not the band
SEARCH_STOP   = 6.1e-9    # a search run: start-up from the kick, then READ_CYCLES
SEARCH_FROM   = 4.5e-9    # within 2 MHz of the settled frequency at slow 125 C
READ_CYCLES   = 3
SEARCH_RUNS   = 10
SEARCH_AGREE  = 0.5e6     # search read against the bench's, same deck and cycles; a neighbour is 18 MHz away

# run
RAMP      = 1e-9          # supply ramp of cell 1's settling run
SETTLE    = 6e-9          # length of that run
START     = 6e-9          # oscillator start-up and cell 1's settling
WINDOW    = 4e-9          # whole cycles read after START
STEPS     = 50            # time steps a cycle
R_DRIVE   = 1e3           # source impedance of the CMOS control inputs


def bias_line(ports, nets):
    """The bias block's instance line, its pins named by port."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise spicerun.BenchError(f"the bias block has ports this bench does not drive: {missing}")
    return "xbias " + " ".join(nets[p] for p in ports) + " bias"


def cmos_input(name, level, vdd):
    """A 1.2 V CMOS input held at its level behind R_DRIVE."""
    return (f"vd_{name:<5} d_{name:<5} 0      dc {vdd if level else 0:.4g}\n"
            f"rd_{name:<5} d_{name:<5} {name:<6} {R_DRIVE:.4g}")


def held_inputs(vdd33, ramp):
    """Cell 1's mod-in and program inputs held low at CML levels, each behind 1 kOhm."""
    low = vdd33 - 0.3
    pwl = f"pwl(0 0 {ramp:.3g} {{}})" if ramp else "dc {}"
    return "\n".join([f"vmip   dmip 0 {pwl.format(f'{low:.4g}')}",
                      f"vmin   dmin 0 {pwl.format(f'{vdd33:.4g}')}",
                      f"vpp    dpp  0 {pwl.format(f'{low:.4g}')}",
                      f"vpn    dpn  0 {pwl.format(f'{vdd33:.4g}')}",
                      "rmip   dmip mip 1k", "rmin   dmin min 1k",
                      "rpp    dpp  pp  1k", "rpn    dpn  pn  1k"])


CELL1 = """xc1 {ck} mip min pp pn mop mon op on {ib} {sup} 0 cml23
cop    op  0 20f
con    on  0 20f
cmop   mop 0 20f
cmon   mon 0 20f"""


def settle_deck(c):
    """Cell 1 alone, powered up with its clock inputs together at their common mode."""
    vdd33 = c["vdd33"]
    return f"""* cell 1 settling with its clock balanced, corner {c['name']}
{spicerun.includes()}
vsup   vdd33 0  pwl(0 0 {RAMP:.3g} {vdd33})
vck    ck    0  pwl(0 0 {RAMP:.3g} {vdd33 - 0.15:.4g})
iib    vdd33 ib pwl(0 0 {RAMP:.3g} 50u)
{held_inputs(vdd33, RAMP)}
{CELL1.format(ck="ck ck", ib="ib", sup="vdd33")}
.control
set filetype=binary
tran 10p {SETTLE:.3g}
write settle.raw
.endc
.end
"""


def cell1_state(c, where):
    """.ic lines that start cell 1 in the main deck from its settled state."""
    spicerun.run(settle_deck(c), where, "settle", minutes=5)
    d = spicerun.raw(Path(where) / "settle.raw")
    lines = []
    for name, values in d.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node.startswith("xc1.") or node in ("op", "on", "mop", "mon"):
            lines.append(f".ic v({node})={values[-1]:.6g}")
    if len(lines) < 20:
        raise spicerun.BenchError(f"cell 1's settling run gave {len(lines)} node voltages")
    return "\n".join(lines)


def deck(c, bias_ports, state):
    vdd, vdd33 = c["vdd"], c["vdd33"]
    bits = [(FIRST_BAND >> k) & 1 for k in range(5)]
    vf = [(VFORCE >> k) & 1 for k in range(6)]
    nets = {"en": "en", "iref_cp": "iref_cp", "itail_vco": "itv", "itail_c1": "itc1",
            "itail_c2": "itc2", "itail_buf": "itb", "vforce": "vforce", "vdd33": "vdd33",
            "vdd": "vdd", "vss": "0"}
    nets.update({f"vf{k}": f"vf{k}" for k in range(6)})
    inputs = [cmos_input("en", 1, vdd)]
    inputs += [cmos_input(f"b{k}", bits[k], vdd) for k in range(5)]
    if "vf5" in bias_ports:
        inputs += [cmos_input(f"vf{k}", vf[k], vdd) for k in range(6)]
    step = 1.0 / (STEPS * F_MAX)
    stop = START + WINDOW
    return f"""* buffer bench, band nearest {F_CENTRE / 1e9:g} GHz, vctrl {VCTRL} V, corner {c['name']}
{spicerun.includes()}

* ---- supplies -------------------------------------------------------------------
vsup   vdd33  0  dc {vdd33}
vbuf   vdd33b 0  dc {vdd33}
vlow   vdd    0  dc {vdd}

* ---- control inputs -------------------------------------------------------------
{chr(10).join(inputs)}
vc     vctrl  0  dc {VCTRL}

* ---- bias block, its unused outputs into their consumers' levels -----------------
{bias_line(bias_ports, nets)}
rcp    iref_cp 0 10k
rc2    itc2    0 26k

* ---- oscillator and its output network -------------------------------------------
xv outp outn vctrl b0 b1 b2 b3 b4 en vbias itv vdd33 0 vco

* ---- cell 1 straight on the outputs, dividing by 2 ----------------------------------
* The operating point of a powered cml23 does not converge, so every node of cell 1
* starts from the state of a run of the cell alone (.ic, released at the first step).
{held_inputs(vdd33, 0)}
{CELL1.format(ck="outp outn", ib="itc1", sup="vdd33")}
{state}

* ---- buffer into the serializer's load -------------------------------------------
xb outp outn bop bon itb vdd33b 0 buf
cbp    bop 0 150f
cbn    bon 0 150f

* ---- start-up kick: 0.2 pC into one side of the tank --------------------------------
ikick  xv.tp 0 pulse(0 1m 0.1n 0.1n 0.1n 0.2n)
""", step, stop


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def set_band(vdd, band):
    """.control lines that set the band inputs to the band held in vector `band`."""
    lines = []
    for k in range(5):
        lines += [f"let level = {vdd:.4g} * (floor({band} / {2 ** k}) - 2 * floor({band} / {2 ** (k + 1)}))",
                  f"alter vd_b{k} dc = $&level"]
    return lines


def search_control(vdd, stop, vectors):
    """.control lines of the band search at the deck's held vctrl, then the record of the
    chosen band from 0 to `stop`, written to buffer.raw.

    Each run starts the oscillator from the operating point and reads READ_CYCLES whole
    cycles from SEARCH_FROM. The highest band read at or below F_CENTRE and the lowest read
    above it close in until they are neighbours, and the nearer of the two is chosen. The
    next band asked is the one that 1/f^2 falling BAND_RATE a band predicts, kept between
    those two.

    The first band the prediction asks on its own, not pushed between the two, is run to
    `stop` and kept, since it is usually the band chosen, and then that run is the record.
    Otherwise the chosen band is run again to `stop`."""
    step = 1.0 / (STEPS * F_MAX)
    body = [
        "let runs = runs + 1",
        f"if runs > {SEARCH_RUNS}",
        f"  echo \"search stopped after {SEARCH_RUNS} runs\"",
        "  break",
        "end",
        *set_band(vdd, "ask"),
        "if keep = 1",
        f"  tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "  set keptplot = $curplot",
        "  let kept = ask",
        "  let keep = 0",
        "else",
        f"  tran {step:.4e} {SEARCH_STOP:.4g} 0 {step:.4e}",
        "end",
        f"meas tran s_first when v(outp)=v(outn) rise=1 td={SEARCH_FROM:.4g}",
        f"meas tran s_last when v(outp)=v(outn) rise={READ_CYCLES + 1} td={SEARCH_FROM:.4g}",
        f"let fask = {READ_CYCLES} / (s_last - s_first)",
        "echo \"search band $&ask f $&fask\"",
        "if fask <= target",
        "  let low = ask",
        "  let flow = fask",
        "else",
        "  let high = ask",
        "  let fhigh = fask",
        "end",
        "if high = low + 1",
        "  let chosen = low",
        "  if abs(fhigh - target) < abs(flow - target)",
        "    let chosen = high",
        "  end",
        "end",
        f"if low = {BANDS - 1}",
        f"  let chosen = {BANDS - 1}",
        "end",
        "if high = 0",
        "  let chosen = 0",
        "end",
        "if chosen < 0",
        f"  let guess = floor(ask + (1 - fask * fask / (target * target)) / {BAND_RATE} + 0.5)",
        "  let ask = guess",
        "  if ask < low + 1",
        "    let ask = low + 1",
        "  end",
        "  if ask > high - 1",
        "    let ask = high - 1",
        "  end",
        "  if kept < 0",
        "    if ask = guess",
        "      let keep = 1",
        "    end",
        "  end",
        "end",
    ]
    record = [
        "if chosen >= 0",
        "  if chosen = kept",
        "    setplot $keptplot",
        "    echo \"record band $&chosen from its search run\"",
        "  else",
        *("    " + line for line in set_band(vdd, "chosen")),
        f"    tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "    echo \"record band $&chosen from a run of its own\"",
        "  end",
        f"  write buffer.raw {vectors}",
        "end",
    ]
    return "\n".join([f"let target = {F_CENTRE:.6e}", "let low = -1", f"let high = {BANDS}",
                      "let flow = 0", "let fhigh = 0", f"let ask = {FIRST_BAND}", "let chosen = -1",
                      "let runs = 0", "let keep = 0", "let kept = -1",
                      "while chosen < 0", *("  " + line for line in body), "end",
                      "echo \"search chosen $&chosen\"", *record])


def search_record(log):
    """({band: frequency} read by the search, band it chose) from an ngspice log."""
    asked = {}
    chosen = None
    for line in log.splitlines():
        words = line.split()
        if words[:2] == ["search", "band"]:
            try:
                if len(words) != 5 or words[3] != "f":
                    raise ValueError
                band, f = int(words[2]), float(words[4])
            except ValueError:
                raise MeasureError(f"unreadable search line: {line.strip()!r}") from None
            if band in asked:
                raise MeasureError(f"band {band} was read twice")
            asked[band] = f
        elif words[:2] == ["search", "chosen"]:
            if chosen is not None or len(words) != 3:
                raise MeasureError(f"unreadable or second search result: {line.strip()!r}")
            chosen = int(float(words[2]))
        elif words[:2] == ["search", "stopped"]:
            raise MeasureError(line.strip())
    if not asked or chosen is None:
        raise MeasureError("the log holds no band search")
    return asked, chosen


def early_read(t, v):
    """Frequency over the cycles a search run reads: READ_CYCLES whole cycles from the first
    rising zero crossing after SEARCH_FROM."""
    edges = crossings(t, v)
    edges = edges[edges > SEARCH_FROM]
    if edges.size < READ_CYCLES + 1:
        raise MeasureError(f"{edges.size} rising crossings after {SEARCH_FROM * 1e9:g} ns, "
                           f"fewer than {READ_CYCLES + 1}")
    return READ_CYCLES / (edges[READ_CYCLES] - edges[0])


def nearest_band(asked, target, bands=BANDS):
    """The band whose read lies nearest the target, proved by the bands read: two neighbours
    on either side of it, or an end band on the target's side. The lower of two equally near."""
    if not asked:
        raise MeasureError("no band was read")
    order = sorted(asked)
    f = np.array([asked[b] for b in order], float)
    if order[0] < 0 or order[-1] >= bands:
        raise MeasureError(f"a band outside 0 to {bands - 1}")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("a band read with no frequency")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the reads do not rise with the band")
    below = [b for b in order if asked[b] <= target]
    above = [b for b in order if asked[b] > target]
    if not below:
        if above[0] == 0:
            return 0
        raise MeasureError(f"no band read at or below {target / 1e9:g} GHz next to band {above[0]}")
    if not above:
        if below[-1] == bands - 1:
            return bands - 1
        raise MeasureError(f"no band read above {target / 1e9:g} GHz next to band {below[-1]}")
    low, high = below[-1], above[0]
    if high != low + 1:
        raise MeasureError(f"the reads leave bands {low + 1} to {high - 1} between {low} and {high} unread")
    return high if abs(asked[high] - target) < abs(asked[low] - target) else low


def body():
    c = spicerun.corner()
    where = spicerun.folder("buffer")
    subs = spicerun.subcircuits(Path(spicerun.signoff_env("SIGNOFF_NETLIST")).read_text())
    if "bias" not in subs:
        raise spicerun.BenchError("the netlist holds no bias block")
    top, _, stop = deck(c, [p.lower() for p in subs["bias"][0]], cell1_state(c, where))
    lines = [ln.split() for ln in spicerun._logical_lines(top) if ln.lower().startswith("x")]
    mine = [n for n in spicerun.npn_terminals(subs, lines) if any(x.startswith("xb.") for x in n)]
    if len(mine) < 2:
        raise spicerun.BenchError("found no npn13G2 in the buffer")
    nodes = sorted({x for trio in mine for x in trio if x != "0"} | {"bop", "bon", "outp", "outn", "op", "on"})
    vectors = " ".join(f"v({n})" for n in nodes) + " i(vbuf)"
    text = "\n".join([top, ".save " + vectors,
                      # KLU: figures unchanged, 0.6x the run time (mostly the operating points)
                      ".option klu",
                      ".control", "set filetype=binary",
                      search_control(c["vdd"], stop, vectors), ".endc", ".end"])
    log = spicerun.run(text, where, "buffer", minutes=15)

    # band
    try:
        asked, chosen = search_record(log)
        band = nearest_band(asked, F_CENTRE)
    except MeasureError as error:
        raise spicerun.BenchError(f"band search: {error}") from None
    if band != chosen:
        raise spicerun.BenchError(f"the search chose band {chosen}, its reads give band {band}")
    d = spicerun.raw(Path(where) / "buffer.raw")
    t = d["time"]
    out = d["v(bop)"] - d["v(bon)"]
    try:
        swing = swing_pp(t, out, START, stop)
        duty = duty_error_pct(t, out, START, stop)
        swing_in = swing_pp(t, d["v(outp)"] - d["v(outn)"], START, stop)
        duty_in = duty_error_pct(t, d["v(outp)"] - d["v(outn)"], START, stop)
        ratio = frequency(t, out, START, stop) / frequency(t, d["v(op)"] - d["v(on)"], START, stop)
        f_band = frequency(t, d["v(outp)"] - d["v(outn)"], START, stop)
        f_early = early_read(t, d["v(outp)"] - d["v(outn)"])
    except MeasureError as error:
        raise spicerun.BenchError(f"buffer output: {error}") from None
    if abs(asked[band] - f_early) > SEARCH_AGREE:
        raise spicerun.BenchError(f"band {band}: the search read {asked[band] / 1e9:.6f} GHz, the bench "
                                  f"{f_early / 1e9:.6f} GHz over the same cycles")

    def volts(node):
        return d[f"v({node})"] if node != "0" else 0.0

    vce = max(float(np.max(volts(cn) - volts(en))) for cn, bn, en in mine)
    veb = max(float(np.max(volts(en) - volts(bn))) for cn, bn, en in mine)
    read = t >= START
    spicerun.figure("band", band)
    spicerun.figure("band_f_ghz", f_band / 1e9)
    spicerun.figure("search_runs", len(asked))
    spicerun.figure("search_offset_mhz", abs(asked[band] - f_early) / 1e6)
    spicerun.figure("swing_vppd", swing)
    spicerun.figure("duty_error_pct", duty)
    spicerun.figure("in_swing_vppd", swing_in)
    spicerun.figure("in_duty_error_pct", duty_in)
    spicerun.figure("cell1_ratio", ratio)
    spicerun.figure("buf_npn_vce_max_v", vce)
    spicerun.figure("buf_npn_veb_max_v", max(0.0, veb))
    spicerun.figure("buf_power_mw", -float(np.mean(d["i(vbuf)"][read])) * c["vdd33"] * 1e3)


if __name__ == "__main__":
    spicerun.main(body)
