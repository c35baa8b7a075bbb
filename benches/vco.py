"""Oscillator bench of Epicycle-Tx (Epicycle-Tx architecture, section Rows; design review R1,
R8, R12, R13, R16, R18).

The VCO with its real loads: cell 1 of the divider (cml23, dividing by 2 with mod-in and the
program input held inactive) and the CML buffer driving 150 fF a side, all on the corner's
supplies; the VCO, cell 1 and the buffer each get the ideal 50 uA the bias block sources.
For every band (one transient each, started from the operating point with a small kick;
cell 1 is powered up in the first 0.6 ns, see circuit()), vctrl steps from 0.2 to 1.0 V in
25 mV steps. Each level is held LEVEL seconds; its frequency is taken
from the interpolated rising zero crossings of the differential tank voltage over the whole
cycles of the level's last MEASURE seconds. Trap, 200 time steps a cycle of the band's
highest expected frequency.

The varactor gates settle through their bias resistors (10 kOhm into stiff ladder taps,
about 3.5 ns) after each 25 mV step: at tt, band 15, the staircase read within 0.3 MHz of
a run held 6 ns a level on the earlier netlist, whose taps were within 7 mV of these
(doc/notes/vco-sweep-lag.md).

Figures:
  f_low_ghz, f_high_ghz   band 0 at 0.35 V, band 31 at 0.85 V
  overlap_min             min over adjacent bands of (f_k(0.85) - f_k+1(0.35)) / min(span_k, span_k+1)
  span_steps_min          min over adjacent bands of min(span_k, span_k+1) / (f_k+1(0.6) - f_k(0.6))
  kvco_local_dev_pct      largest |local slope / secant - 1| over 0.35 to 0.85 V, every band
  kvco_mhz_v              secant over 0.35 to 0.85 V of band 16 (the model reads its own sweep)
  bank_step_max_lsb       largest bank step in capacitance (1/f^2 at 0.6 V) over the mean step
  npn_vce_max_v           largest Vce of every npn13G2 of the oscillator, whole run, every band
  npn_veb_max_v           largest reverse Veb of the same (0 when the junction is never reversed)
  cm_cell1_v, cm_buf_v    input common mode (mean of both inputs) at cell 1 and at the buffer:
                          both hang on the VCO's outputs, so the two figures are one net's
  vbc_fwd_max_v           largest forward base-collector voltage of the oscillator's own pair
                          (whole run) and of the npn13G2 whose bases the VCO's outputs drive,
                          cell 1's clock followers and the buffer's pair (from START on, after
                          cell 1's power-up)
  power_mw                the VCO's supply power (vdd33 x its current), mean over the measured levels
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from measure import MeasureError, band_table, frequency  # noqa: E402

ROOT = spicerun.ROOT
BANDS = 32
LEVELS = np.round(np.arange(0.2, 1.0 + 1e-9, 0.025), 4)   # 33 control voltages
START = 4e-9        # start-up of the VCO (kick) and cell 1 (power-up) before the first level, 0.2 V
LEVEL = 1.45e-9     # time at each control voltage
MEASURE = 1.2e-9    # the last part of each level, where the frequency is read: 3 whole cycles at 2.5 GHz
EDGE = 20e-12       # vctrl step time


def f_guess(code):
    """Highest frequency expected in a band (for the time step): 2.9 GHz x 0.68 % a code, +6 %."""
    return 2.9e9 * 1.0068 ** code * 1.06


def vctrl_pwl():
    """The staircase: LEVELS[0] until START, then a step of EDGE at each LEVEL after it."""
    levels = LEVELS
    points = [f"0 {levels[0]:.4f}"]
    for k in range(1, len(levels)):
        t0 = START + k * LEVEL
        points.append(f"{t0:.5e} {levels[k - 1]:.4f} {t0 + EDGE:.5e} {levels[k]:.4f}")
    return " ".join(points)


def circuit(c, vctrl_source, bits_on):
    """The VCO, cell 1 and the buffer on the corner's supplies; the VCO and the buffer each have
    a supply source of their own, so their power is read alone.

    ngspice finds no operating point of a deck that holds a powered cell 1 (doc/notes/
    vco-bench-op.md), so cell 1 is powered up at the start of the transient instead: its
    supply, its reference current and its held inputs ramp from 0 V over the first 0.5 ns, and
    two switches close at 0.6 ns to connect its clock inputs to the VCO's outputs. It is
    settled long before the first level read inside the window (0.35 V, 15 ns later)."""
    vdd, vdd33 = c["vdd"], c["vdd33"]
    bits = "\n".join(f"vb{k} b{k} 0 dc {vdd if bits_on[k] else 0}" for k in range(5))
    return f"""{spicerun.includes()}
vvco vdd33v 0 dc {vdd33}
{vctrl_source}
ven en 0 dc {vdd}
{bits}
iibv vdd33v ibv dc 50u
xv outp outn vctrl b0 b1 b2 b3 b4 en vbias ibv vdd33v 0 vco
* cell 1 of the divider on the VCO's outputs, dividing by 2: mod-in and program inputs held
* low at CML levels; powered up over the first 0.5 ns, clock connected at 0.6 ns
vsup vdd33 0 pwl(0 0 0.5n {vdd33})
vmip mip 0 pwl(0 0 0.5n {vdd33 - 0.3})
vmin min 0 pwl(0 0 0.5n {vdd33})
vpp pp 0 pwl(0 0 0.5n {vdd33 - 0.3})
vpn pn 0 pwl(0 0 0.5n {vdd33})
iibc vdd33 ibc pwl(0 0 0.5n 50u)
vcon con 0 pwl(0 0 0.6n 0 0.65n 1)
.model swclk sw vt=0.5 vh=0.1 ron=1 roff=1e12
sckp outp ckp1 con 0 swclk
sckn outn ckn1 con 0 swclk
xc1 ckp1 ckn1 mip min pp pn mop mon op on ibc vdd33 0 cml23
* the buffer into the serializer's load
vbuf vdd33b 0 dc {vdd33}
iibb vdd33b ibb dc 50u
xb outp outn bop bon ibb vdd33b 0 buf
cbp bop 0 150f
cbn bon 0 150f
* a 0.2 pC kick into one side of the tank starts the oscillation
ikick xv.tp 0 pulse(0 1m 0.1n 0.1n 0.1n 0.2n)
"""


def npn_groups(deck_top):
    """(c, b, e) node names of every npn13G2 of the oscillator, and of those whose base the
    VCO's outputs drive (through cell 1's clock switches or straight)."""
    texts = [Path(spicerun.signoff_env("SIGNOFF_NETLIST")).read_text()]
    subs = spicerun.subcircuits(*texts)
    top = [line.split() for line in spicerun._logical_lines(deck_top)
           if line.lower().startswith("x")]
    every = spicerun.npn_terminals(subs, top)
    core = [n for n in every if any(x.startswith("xv.") for x in n)]
    driven = [n for n in every if n[1] in ("outp", "outn", "ckp1", "ckn1")]
    if len(core) < 2 or len(driven) < 2:
        raise spicerun.BenchError(f"found {len(core)} oscillator npn and {len(driven)} driven by its "
                                  f"outputs: the netlist is not the one this bench expects")
    return core, driven


def sweep(c, where, codes, name="bands"):
    """One ngspice run: a transient of the vctrl staircase for each band code, each from its
    own operating point. Returns ({code: raw vectors}, core npn, driven npn)."""
    top = circuit(c, f"vc vctrl 0 pwl({vctrl_pwl()})", [0] * 5)
    core, driven = npn_groups(top)
    nodes = sorted({n for trio in core + driven for n in trio if n != "0"} |
                   {"xv.tp", "xv.tn", "outp", "outn"})
    stop = START + len(LEVELS) * LEVEL
    vectors = " ".join(f"v({n})" for n in nodes) + " i(vvco)"
    lines = [f"* Epicycle-Tx oscillator bench, corner {c['name']}", top, ".save " + vectors,
             ".control", "set filetype=binary"]
    for code in codes:
        step = 1.0 / (200 * f_guess(code))
        for k in range(5):
            lines.append(f"alter vb{k} dc = {c['vdd'] if (code >> k) & 1 else 0}")
        lines += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                  f"write {name}{code:02d}.raw {vectors}", "destroy all"]
    lines += [".endc", ".end"]
    spicerun.run("\n".join(lines), where, name, minutes=150)
    out = {}
    for code in codes:
        path = Path(where) / f"{name}{code:02d}.raw"
        out[code] = spicerun.raw(path)
        path.unlink()
    return out, core, driven


def level_frequencies(t, vd):
    f = []
    for k in range(len(LEVELS)):
        end = START + (k + 1) * LEVEL
        f.append(frequency(t, vd, end - MEASURE, end))
    return np.array(f)


def body():
    c = spicerun.corner()
    where = spicerun.folder("vco")
    data, core, driven = sweep(c, where, range(BANDS))
    figures(c, where, data, core, driven)


def figures(c, where, data, core, driven):
    """Print the bench's figures from each band's vectors."""
    table = np.zeros((BANDS, len(LEVELS)))
    vce = veb = vbc = 0.0
    cm, power = [], []
    for code in range(BANDS):
        d = data[code]
        t = d["time"]
        try:
            table[code] = level_frequencies(t, d["v(xv.tp)"] - d["v(xv.tn)"])
        except MeasureError as error:
            raise spicerun.BenchError(f"band {code}: {error}") from None
        for cn, bn, en in core:
            v = {n: (d[f"v({n})"] if n != "0" else 0.0) for n in (cn, bn, en)}
            vce = max(vce, float(np.max(v[cn] - v[en])))
            veb = max(veb, float(np.max(v[en] - v[bn])))
            vbc = max(vbc, float(np.max(v[bn] - v[cn])))
        read = t >= START
        for cn, bn, en in driven:
            vbc = max(vbc, float(np.max(d[f"v({bn})"][read] - d[f"v({cn})"][read])))
        cm.append(np.mean((d["v(outp)"][read] + d["v(outn)"][read]) / 2))
        power.append(-np.mean(d["i(vvco)"][read]) * c["vdd33"])
    np.savetxt(Path(where) / "bands.txt", np.vstack([LEVELS, table]).T,
               header="vctrl_v then f_hz of bands 0..31 (columns)")
    try:
        got = band_table(LEVELS, table)
    except MeasureError as error:
        raise spicerun.BenchError(f"band table: {error}") from None
    i35, i85 = int(np.argmin(abs(LEVELS - 0.35))), int(np.argmin(abs(LEVELS - 0.85)))
    spicerun.figure("f_low_ghz", got["f_low"] / 1e9)
    spicerun.figure("f_high_ghz", got["f_high"] / 1e9)
    spicerun.figure("overlap_min", got["overlap_min"])
    spicerun.figure("span_steps_min", got["span_steps_min"])
    spicerun.figure("kvco_local_dev_pct", got["kvco_dev"] * 100)
    spicerun.figure("kvco_mhz_v", (table[16, i85] - table[16, i35]) / 0.5 / 1e6)
    spicerun.figure("bank_step_max_lsb", got["step_max_lsb"])
    spicerun.figure("npn_vce_max_v", vce)
    spicerun.figure("npn_veb_max_v", max(0.0, veb))   # a reverse voltage: 0 when never reversed
    spicerun.figure("cm_cell1_v", float(np.mean(cm)))
    spicerun.figure("cm_buf_v", float(np.mean(cm)))
    spicerun.figure("vbc_fwd_max_v", vbc)
    spicerun.figure("power_mw", float(np.mean(power)) * 1e3)


if __name__ == "__main__":
    spicerun.main(body)
