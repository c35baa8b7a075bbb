# ==============================================================================
# buffer.py: output buffer on the oscillator's network
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from measure import MeasureError, duty_error_pct, frequency, swing_pp  # noqa: E402

# operating point
CODE      = 16            # middle band
VCTRL     = 0.6
VFORCE    = 30            # vforce DAC code, 0.60 V
F_MAX     = 3.4e9         # highest frequency the time step must follow

# run
RAMP      = 1e-9          # supply ramp of cell 1's settling run
SETTLE    = 6e-9          # length of that run
START     = 6e-9          # oscillator start-up and cell 1's settling
WINDOW    = 6e-9          # whole cycles read after START
STEPS     = 100           # time steps a cycle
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
    bits = [(CODE >> k) & 1 for k in range(5)]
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
    return f"""* buffer bench, band {CODE}, vctrl {VCTRL} V, corner {c['name']}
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


def body():
    c = spicerun.corner()
    where = spicerun.folder("buffer")
    subs = spicerun.subcircuits(Path(spicerun.signoff_env("SIGNOFF_NETLIST")).read_text())
    if "bias" not in subs:
        raise spicerun.BenchError("the netlist holds no bias block")
    top, step, stop = deck(c, [p.lower() for p in subs["bias"][0]], cell1_state(c, where))
    lines = [ln.split() for ln in spicerun._logical_lines(top) if ln.lower().startswith("x")]
    mine = [n for n in spicerun.npn_terminals(subs, lines) if any(x.startswith("xb.") for x in n)]
    if len(mine) < 2:
        raise spicerun.BenchError("found no npn13G2 in the buffer")
    nodes = sorted({x for trio in mine for x in trio if x != "0"} | {"bop", "bon", "outp", "outn", "op", "on"})
    vectors = " ".join(f"v({n})" for n in nodes) + " i(vbuf)"
    text = "\n".join([top, ".save " + vectors, ".control", "set filetype=binary",
                      f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                      f"write buffer.raw {vectors}", ".endc", ".end"])
    spicerun.run(text, where, "buffer", minutes=15)
    d = spicerun.raw(Path(where) / "buffer.raw")
    t = d["time"]
    out = d["v(bop)"] - d["v(bon)"]
    try:
        swing = swing_pp(t, out, START, stop)
        duty = duty_error_pct(t, out, START, stop)
        swing_in = swing_pp(t, d["v(outp)"] - d["v(outn)"], START, stop)
        duty_in = duty_error_pct(t, d["v(outp)"] - d["v(outn)"], START, stop)
        ratio = frequency(t, out, START, stop) / frequency(t, d["v(op)"] - d["v(on)"], START, stop)
    except MeasureError as error:
        raise spicerun.BenchError(f"buffer output: {error}") from None

    def volts(node):
        return d[f"v({node})"] if node != "0" else 0.0

    vce = max(float(np.max(volts(cn) - volts(en))) for cn, bn, en in mine)
    veb = max(float(np.max(volts(en) - volts(bn))) for cn, bn, en in mine)
    read = t >= START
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
