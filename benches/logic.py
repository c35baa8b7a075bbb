"""The logic bench: the MASH 2-1-1 and modulus RTL against the NumPy reference.

Compiles rtl/mash211.sv and rtl/modulus.sv with benches/logic_tb.sv (mash211 into
modulus, as on the chip) in $SIGNOFF_DIR, with Verilator for the whole stimulus and with
Icarus Verilog (four-state: an X or Z reads as a mismatch) for its first 65,536 edges,
and compares y, nint_out and m after every clk edge with model/mash.py.

Stimulus (one entry a clk edge, 1,114,112 edges): words 3172232 (the slope record),
0, 1, 2^23, 2^24 - 1, 2^23 + 1, 893689 and random words, held and stepped, with N_int
24 and 25 changed with the word as a locked trim across r = 25 does, and resets of one
and of three edges between words and in the middle of a run. The first two edges of the
run are reset edges whose m reads the state before simulation (X in Icarus), so
comparison starts at edge 2.

Figures (Epicycle-Tx architecture, section Rows):
  mash_mismatches       edges where y, nint_out or m differ from the reference, both runs
  mash_compared         edges compared, both runs
  mash_nint_misaligned  edges where nint_out differs (alignment of N_int with y)
  mash_slope_db_dec     word 3172232: 2^18 RTL output levels from reset, mean removed,
                        Hanning window, least-squares line of dB against log10 f over
                        f/fclk 0.002 to 0.02
  mash_sum_error        |sum of those 2^18 levels - 2^18 x 3172232 / 2^24|, a magnitude
  reset_unknown_outputs epicycle_ctrl in Icarus (benches/logic_reset_tb.sv): output ports
                        with an X or Z bit, read after every edge of either clock from the
                        ninth reset cycle through 256 clk_ref cycles after the release, a
                        cold start among them; clk_div and the prescaler's count stand
                        still until 400 ns after en rises, as the divider does on the chip
  ctrl_failures         failed checks of the self-checking cases (benches/ctrl/cases.py):
                        epicycle_ctrl in Icarus through cocotb, closed around the loop
                        model (model/loop.py) at the typical corner's parameters
                        (model/params_tt.json)
  ctrl_cases            cases run
"""

import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402
from benches import spicerun as sr  # noqa: E402
from model import mash  # noqa: E402
from benches.ctrl import cases as ctrl_cases  # noqa: E402
from benches.ctrl import run as ctrl_run  # noqa: E402

RTL = [sr.ROOT / "rtl/mash211.sv", sr.ROOT / "rtl/modulus.sv"]
TB = sr.ROOT / "benches/logic_tb.sv"
CTRL_RTL = [sr.ROOT / f"rtl/{name}.sv" for name in
            ["mash211", "modulus", "regs", "band_search", "pump_cal", "lock_det", "prescaler_read", "seq",
             "epicycle_ctrl"]]
RESET_TB = sr.ROOT / "benches/logic_reset_tb.sv"
PARAMS_TT = sr.ROOT / "model/params_tt.json"
PAPER_WORD = 3172232          # the reference word of the specification
POINTS = 1 << 18              # FFT length and sum length
ICARUS_EDGES = 1 << 16        # edges also run in Icarus Verilog
SKIP = 2                      # first edges not compared (state before simulation)


def stimulus():
    """(word, nint, rst_n) for every clk edge, and the edge of the slope record's start."""
    rng = np.random.default_rng(20261220)
    word, nint, rst = [], [], []

    def hold(w, n, edges):
        word.extend([w] * edges)
        nint.extend([n] * edges)
        rst.extend([1] * edges)

    def reset(w, n, edges=1):
        word.extend([w] * edges)
        nint.extend([n] * edges)
        rst.extend([0] * edges)

    # the slope record: reset, then 2^18 output samples of word 3172232
    reset(PAPER_WORD, 25, 3)
    record = len(rst) - 1                       # last reset edge
    hold(PAPER_WORD, 25, POINTS + mash.LATENCY + 64)
    # the named words, each after a reset of one or three edges
    for k, w in enumerate([0, 1, 1 << 23, (1 << 24) - 1, (1 << 23) + 1, 893689]):
        reset(w, 24 + k % 2, 1 + 2 * (k % 2))
        hold(w, 24 + k % 2, 40000)
    # a reset in the middle of a run of the paper's word, then the run goes on
    hold(PAPER_WORD, 25, 30000)
    reset(PAPER_WORD, 25, 1)
    hold(PAPER_WORD, 25, 30000)
    # word steps without reset: a locked trim across r = 25 changes N_int and the word at once
    for _ in range(40):
        hold((1 << 24) - 1 - int(rng.integers(0, 4096)), 24, int(rng.integers(200, 3000)))
        hold(int(rng.integers(0, 4096)), 25, int(rng.integers(200, 3000)))
    # random words held for random lengths, with an occasional reset
    while len(rst) < 1_114_112:
        w = int(rng.integers(0, 1 << 24))
        n = int(rng.integers(24, 26))
        if rng.random() < 0.2:
            reset(w, n, int(rng.integers(1, 4)))
        hold(w, n, int(rng.integers(1, 20000)))
    del word[1_114_112:], nint[1_114_112:], rst[1_114_112:]
    return (np.array(word, np.int64), np.array(nint, np.int64), np.array(rst, np.int64)), record


def write_stimulus(path, word, nint, rst):
    lines = (rst << 30) | (nint << 24) | word
    path.write_text("".join(f"{v:08x}\n" for v in lines.tolist()))


def read_log(path, edges):
    """(y, nint_out, m) per edge from a test-bench log; an X or Z reads as -1."""
    if not path.exists():
        raise sr.BenchError(f"the test bench wrote no {path.name}")
    rows = path.read_text().split("\n")
    rows = [r for r in rows if r]
    if len(rows) != edges:
        raise sr.BenchError(f"{path.name} holds {len(rows)} edges, not {edges}")
    out = np.empty((edges, 3), np.int64)
    for k, row in enumerate(rows):
        fields = row.split()
        if len(fields) != 3:
            raise sr.BenchError(f"{path.name} line {k + 1} unreadable: {row!r}")
        out[k] = [int(f, 16) if all(c in "0123456789abcdef" for c in f) else -1 for f in fields]
    return out[:, 0], out[:, 1], out[:, 2]


def compare(got, want, start):
    """Edge counts (compared, mismatched, nint misaligned) from `start` on."""
    y, nint_out, m = (a[start:] for a in got)
    wy, wn, wm = (a[start:] for a in want)
    bad = (y != wy) | (nint_out != wn) | (m != wm)
    return len(y), int(bad.sum()), int((nint_out != wn).sum())


def reset_unknown(where, rtl=CTRL_RTL):
    """Output ports of epicycle_ctrl seen as X or Z by the reset test bench."""
    sr.tool(["iverilog", "-g2012", "-Wall", "-o", "logic_reset_tb.vvp", "-s", "logic_reset_tb", str(RESET_TB)]
         + [str(p) for p in rtl], where, "iverilog_reset")
    log = sr.tool(["vvp", "-n", "logic_reset_tb.vvp"], where, "vvp_reset")
    named = re.findall(r"^logic_reset_tb: unknown (\w+) at", log, re.M)
    summary = re.findall(r"^logic_reset_tb: (\d+) unknown outputs in (\d+) checks$", log, re.M)
    if len(summary) != 1:
        raise sr.BenchError("the reset test bench printed no summary")
    unknown, checks = int(summary[0][0]), int(summary[0][1])
    if unknown != len(named) or checks == 0:
        raise sr.BenchError(f"the reset test bench's summary ({unknown} of {checks} checks) "
                            f"disagrees with its {len(named)} reports")
    return unknown


def self_check(where):
    """(failed checks, cases run) of the control logic closed around the loop model."""
    if not PARAMS_TT.exists():
        raise sr.BenchError(f"no {PARAMS_TT.name}: the typical corner's model parameters")
    params = json.loads(PARAMS_TT.read_text())
    planned = ctrl_cases.logic_cases(params)
    try:
        records = ctrl_run.run_cases([case for case, _ in planned], where)
    except ctrl_run.CaseError as error:
        raise sr.BenchError(str(error)) from None
    failures = 0
    with open(where / "cases.txt", "w") as out:
        for (case, checks), record in zip(planned, records):
            failed = ctrl_cases.check(case, checks, record, params)
            failures += len(failed)
            out.write(f"{case['name']}: release {record['release_us']} us, locked {record['locked_us']} us, "
                      f"band {record['final']['band']}, icp {record['final']['icp']}, "
                      f"vlock code {record['vlock_code']}: {'; '.join(failed) or 'passed'}\n")
            for line in failed:
                print(f"{case['name']}: {line}", file=sys.stderr)
    return failures, len(records)


def body():
    where = Path(sr.signoff_env("SIGNOFF_DIR")) / "logic"
    where.mkdir(parents=True, exist_ok=True)
    (word, nint, rst), record = stimulus()
    edges = len(rst)
    want = mash.channel(word, nint, rst)

    # Verilator: the whole stimulus
    write_stimulus(where / "stim.hex", word, nint, rst)
    sr.tool(["verilator", "--binary", "--timing", "-Wall", "-Wno-fatal", "--top-module", "logic_tb",
          "-Mdir", "vl", "-O2", str(TB)] + [str(p) for p in RTL], where, "verilator")
    sr.tool(["./vl/Vlogic_tb", "+stim=stim.hex", "+log=vl_out.hex"], where, "vl_run")
    got = read_log(where / "vl_out.hex", edges)
    compared, mismatched, misaligned = compare(got, want, SKIP)

    # Icarus Verilog, four-state, on the first edges
    write_stimulus(where / "stim_iv.hex", word[:ICARUS_EDGES], nint[:ICARUS_EDGES], rst[:ICARUS_EDGES])
    sr.tool(["iverilog", "-g2012", "-Wall", "-o", "logic_tb.vvp", "-s", "logic_tb", str(TB)]
         + [str(p) for p in RTL], where, "iverilog")
    sr.tool(["vvp", "-n", "logic_tb.vvp", "+stim=stim_iv.hex", "+log=iv_out.hex"], where, "vvp")
    got_iv = read_log(where / "iv_out.hex", ICARUS_EDGES)
    c2, m2, a2 = compare(got_iv, tuple(a[:ICARUS_EDGES] for a in want), SKIP)
    compared, mismatched, misaligned = compared + c2, mismatched + m2, misaligned + a2

    # shaping and mean of the RTL's own output for the paper's word
    first = record + mash.LATENCY
    if np.any(got[0][first:first + POINTS] < 0):
        raise sr.BenchError("the slope record holds undefined outputs")
    levels = mash.decode(got[0][first:first + POINTS])
    slope = measure.spectrum_slope(levels, POINTS, 0.002, 0.02)
    sum_err = measure.sum_error(levels, POINTS, PAPER_WORD / mash.MOD)

    sr.figure("mash_mismatches", mismatched)
    sr.figure("mash_compared", compared)
    sr.figure("mash_nint_misaligned", misaligned)
    sr.figure("mash_slope_db_dec", slope)
    sr.figure("mash_sum_error", sum_err)
    sr.figure("reset_unknown_outputs", reset_unknown(where))
    failures, count = self_check(where / "ctrl")
    sr.figure("ctrl_failures", failures)
    sr.figure("ctrl_cases", count)


if __name__ == "__main__":
    sr.main(body)
