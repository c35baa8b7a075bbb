"""Buffer bench of Epicycle-Tx (Epicycle-Tx architecture, section Rows; design review R16).

The VCO at a middle band (code 16) and vctrl 0.6 V, with its real loads (cell 1 of the
divider and the CML buffer), the buffer into the serializer's load of 150 fF a side. The
deck is the oscillator bench's (benches/vco.py, cell 1 powered up in the first 0.6 ns), held
at one control voltage. Trap, 200 time
steps a cycle. After START seconds of start-up, over the whole cycles of the next WINDOW
seconds:
  swing_vppd            differential peak-to-peak at the load, mean of each cycle's
  duty_error_pct        |high time / period - 0.5| x 100 of the differential output, from its
                        interpolated crossings (a magnitude)
  buf_npn_vce_max_v     largest Vce of the buffer's npn13G2 over the whole run
  buf_npn_veb_max_v     largest reverse Veb of the same (0 when never reversed)
  buf_power_mw          the buffer's supply power over the window
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
import vco  # noqa: E402
from measure import MeasureError, duty_error_pct, swing_pp  # noqa: E402

CODE = 16
VCTRL = 0.6
START = 8e-9
WINDOW = 8e-9


def body():
    c = spicerun.corner()
    where = spicerun.folder("buffer")
    top = vco.circuit(c, f"vc vctrl 0 dc {VCTRL}", [(CODE >> k) & 1 for k in range(5)])
    subs = spicerun.subcircuits(Path(spicerun.signoff_env("SIGNOFF_NETLIST")).read_text())
    every = spicerun.npn_terminals(subs, [ln.split() for ln in spicerun._logical_lines(top)
                                          if ln.lower().startswith("x")])
    mine = [n for n in every if any(x.startswith("xb.") for x in n)]
    if len(mine) < 2:
        raise spicerun.BenchError("found no npn13G2 in the buffer")
    nodes = sorted({x for trio in mine for x in trio if x != "0"} | {"bop", "bon"})
    step = 1.0 / (200 * vco.f_guess(CODE))
    stop = START + WINDOW
    vectors = " ".join(f"v({n})" for n in nodes) + " i(vbuf)"
    deck = "\n".join([f"* Epicycle-Tx buffer bench, band {CODE}, vctrl {VCTRL} V, corner {c['name']}", top,
                      ".save " + vectors, ".control", "set filetype=binary",
                      f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                      f"write buffer.raw {vectors}", ".endc", ".end"])
    spicerun.run(deck, where, "buffer", minutes=15)
    d = spicerun.raw(Path(where) / "buffer.raw")
    t = d["time"]
    vd = d["v(bop)"] - d["v(bon)"]
    try:
        swing = swing_pp(t, vd, START, stop)
        duty = duty_error_pct(t, vd, START, stop)
    except MeasureError as error:
        raise spicerun.BenchError(f"buffer output: {error}") from None
    vce = max(float(np.max(d[f"v({cn})"] - (d[f"v({en})"] if en != "0" else 0))) for cn, bn, en in mine)
    veb = max(float(np.max((d[f"v({en})"] if en != "0" else 0) - d[f"v({bn})"])) for cn, bn, en in mine)
    read = t >= START
    spicerun.figure("swing_vppd", swing)
    spicerun.figure("duty_error_pct", duty)
    spicerun.figure("buf_npn_vce_max_v", vce)
    spicerun.figure("buf_npn_veb_max_v", max(0.0, veb))   # 0 when never reversed
    spicerun.figure("buf_power_mw", -float(np.mean(d["i(vbuf)"][read])) * c["vdd33"] * 1e3)


if __name__ == "__main__":
    spicerun.main(body)
