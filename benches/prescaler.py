# =============================================================================
# prescaler.py: count prescaler's states, bit delays and the logic's read
# =============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches import pump  # noqa: E402
from benches import spicerun as sr  # noqa: E402
from model.prescaler import Prescaler  # noqa: E402

FREF    = 125e6
OSCILLATOR = (2.65e9, 3.125e9, 3.6e9)  # beyond the bands' lowest and highest at every crossing
CLOCK   = OSCILLATOR[1] / 4  # ck4 at the channel's centre
EDGES   = 40                 # clock periods of the deck
SKIP    = 8                  # edges left for a start-up state to clear
T_EDGE  = 40e-12             # the source's edges, into a kit buffer
LOAD    = 5e-15              # the logic's input pin on each output
SAMPLES = 1000               # clk_ref samples a count rate
LAG     = 1                  # the read's step covers the samples LAG + 1 and LAG back
READ_RTL = sr.ROOT / "rtl/prescaler_read.sv"
READ_TB  = sr.ROOT / "benches/prescaler_read_tb.sv"


# ---- the netlist ---------------------------------------------------------------

def outputs():
    """The prescaler's count outputs, q0 first, from its subcircuit line in the netlist that
    signoff hands the bench."""
    text = Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text()
    found = re.search(r"^\.subckt\s+prescaler\s+(.*)$", text, re.M | re.I)
    if not found:
        raise sr.BenchError("the bench's netlist holds no prescaler subcircuit")
    names = [p for p in found.group(1).split() if re.fullmatch(r"q\d+", p)]
    if not names or names != [f"q{k}" for k in range(len(names))]:
        raise sr.BenchError(f"the prescaler's outputs {names} are not q0, q1, ...")
    return names


def deck(c, names, clock):
    vdd = c["vdd"]
    period = 1 / clock
    return "\n".join([
        "* prescaler: ck4 and en through kit buffers, the logic's pins as loads",
        sr.includes(),
        pump.stdcells(),
        f"vdd vdd 0 {vdd:g}",
        f"vck cks 0 pulse(0 {vdd:g} {period:g} {T_EDGE:g} {T_EDGE:g} {period / 2 - T_EDGE:g} {period:g})",
        "xbc ck cks vdd 0 sg13g2_buf_2",
        f"ven ens 0 {vdd:g}",
        "xbe en ens vdd 0 sg13g2_buf_2",
        f"xpre ck en {' '.join(names)} vdd 0 prescaler",
        *[f"cl{k} {name} 0 {LOAD:g}" for k, name in enumerate(names)],
        ".control",
        f"tran 2p {(EDGES + 1) * period:g} 0 5p",
        f"wrdata prescaler.txt v(ck) {' '.join(f'v({n})' for n in names)}",
        "quit", ".endc", ".end"])


def characterise(c, where, clock=CLOCK):
    """{states, delays, delays_latest} of the prescaler's netlist at corner c, clocked at
    `clock`."""
    names = outputs()
    sr.run(deck(c, names, clock), where, "prescaler")
    t, columns = sr.wrdata(Path(where) / "prescaler.txt", 1 + len(names))
    try:
        states, delays, latest = measure.count_states(t, columns[0], columns[1:], c["vdd"] / 2, SKIP)
    except measure.MeasureError as error:
        raise sr.BenchError(f"prescaler: {error}") from None
    return {"states": states, "delays": delays, "delays_latest": latest}


# ---- the logic's read at every phase ------------------------------------------------

def samples(spec, rate, phase, count=SAMPLES):
    """(codes, edges): the code the prescaler shows at each of `count` clk_ref edges and the
    clock edges before each, time in reference periods (spec's delays too), `rate` clock
    edges a period, the first clock edge `phase` clock periods after the first sample."""
    prescaler = Prescaler(spec)
    clock = 1.0 / rate
    first = phase * clock
    times = np.arange(count, dtype=float)
    codes = [prescaler.code_at(t, first, clock) for t in times]
    edges = [max(0, math.floor((t - first) / clock) + 1) for t in times]
    return codes, edges


def _scaled(spec, tref):
    """The spec with its delays in reference periods, the unit of samples()."""
    return dict(spec, delays=[d / tref for d in spec["delays"]])


def rates(fref=FREF):
    """Clock edges a reference period at the oscillator's frequencies OSCILLATOR, each moved
    off a simple fraction so the samples fall at every phase of the clock."""
    nudge = 1 / 997
    return [f / 4 / fref + (nudge if k < 2 else -nudge) for k, f in enumerate(OSCILLATOR)]


def count_errors(specs, where, fref=FREF):
    """Samples at which the logic's prescaler read, summed since its first sample, differs
    by more than one from the clock edges counted; the read in Icarus, fed at each rate of
    rates() the codes of the prescaler that specs gives for that rate."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    if len(specs) != len(OSCILLATOR):
        raise sr.BenchError(f"{len(specs)} prescaler descriptions for {len(OSCILLATOR)} rates")
    sr.tool(["iverilog", "-g2012", "-o", "read_tb.vvp", "-s", "prescaler_read_tb", str(READ_TB),
           str(READ_RTL)], where, "iverilog")
    errors = 0
    for k, (spec, rate) in enumerate(zip(specs, rates(fref))):
        codes, edges = samples(_scaled(spec, 1 / fref), rate, 0.37)
        (where / f"codes_{k}.hex").write_text("".join(f"{c:x}\n" for c in codes))
        sr.tool(["vvp", "-n", "read_tb.vvp", f"+stim=codes_{k}.hex", f"+log=steps_{k}.hex"], where, f"vvp_{k}")
        steps = _read_steps(where / f"steps_{k}.hex", len(codes))
        try:
            errors += measure.running_count_errors(steps, edges, LAG)
        except measure.MeasureError as error:
            raise sr.BenchError(f"prescaler read: {error}") from None
    return errors


def _read_steps(path, count):
    if not path.exists():
        raise sr.BenchError(f"the read's test bench wrote no {path.name}")
    rows = [r for r in path.read_text().split("\n") if r]
    if len(rows) != count or not all(re.fullmatch(r"[0-9a-f]+", r) for r in rows):
        raise sr.BenchError(f"{path.name} holds {len(rows)} lines, not {count} steps in hex")
    return [int(r, 16) for r in rows]


# ---- bench ---------------------------------------------------------------------------

def body():
    c = sr.corner()
    specs = [characterise(c, sr.folder(f"deck_{k}"), f / 4) for k, f in enumerate(OSCILLATOR)]
    sr.figure("period_edges", max(len(spec["states"]) for spec in specs))
    sr.figure("delay_max_ns", max(max(spec["delays_latest"]) for spec in specs) * 1e9)
    sr.figure("count_errors", count_errors(specs, sr.folder("read")))


if __name__ == "__main__":
    sr.main(body)
