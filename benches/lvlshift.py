# ==============================================================================
# lvlshift.py: level shifter bench, mod path into cell 2
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches import spicerun as sr  # noqa: E402
from benches.cml23 import mirror_level  # noqa: E402

# cell 2's clock: cell 1's output at 3.5 GHz in
FCK       = 1.75e9
EDGE_CML  = 50e-12        # source edge of the CML drives, before their 1 kOhm
R_CML     = 1e3           # a CML output's load resistor

# cell 3's mod out: one ck4 period high (875 MHz), three pulses
EDGE_MOS  = 40e-12        # edge into the driving gate
HIGH      = 1.143e-9
FIRST     = 5e-9
SPACING   = 4.3e-9
PULSES    = 3

# run
RAMP      = 1e-9          # supply ramp from 0
STEP      = 10e-12        # largest time step
TAIL      = 2e-9          # after the last falling edge
LIMIT     = 1e-9          # an answer later than this is no answer

# wire loads
C_CLOCK   = 10e-15
C_SIGNAL  = 5e-15


def cml_clock(name, net, f, start, inverted, vdd33):
    """A CML output's Thevenin source (high vdd33, low 0.3 V under it) behind R_CML."""
    hi, lo = f"{vdd33:.4g}", f"{vdd33 - 0.3:.4g}"
    first, second = (lo, hi) if inverted else (hi, lo)
    half = 0.5 / f
    return (f"v{name:<5} d{name:<5} 0  pulse({first} {second} {start:.4g} {EDGE_CML:.3g} "
            f"{EDGE_CML:.3g} {half - EDGE_CML:.4g} {1 / f:.4g})\n"
            f"r{name:<5} d{name:<5} {net:<6} {R_CML:.4g}")


def mod_drive(vdd):
    """PWL of the gate input that drives mo_cmos (inverted: the gate's output is mo)."""
    points = [(0.0, vdd)]
    for k in range(PULSES):
        rise = FIRST + k * SPACING
        for at, level in ((rise, vdd), (rise + EDGE_MOS, 0.0),
                          (rise + HIGH, 0.0), (rise + HIGH + EDGE_MOS, vdd)):
            points.append((at, level))
    return " ".join(f"{at:.5g} {level:.4g}" for at, level in points)


def deck(c, gate, tstop):
    vdd, vdd33 = c["vdd"], c["vdd33"]
    return f"""* lvlshift cell bench: mod path from cell 3's mod out into cell 2
{sr.includes("spice/cml23.sp")}

* ---- supplies -------------------------------------------------------------------
vs33   vdd33  0  pwl(0 0 {RAMP:.3g} {vdd33})
vs12   vdd    0  pwl(0 0 {RAMP:.3g} {vdd})

* ---- level shifter under test; cell 2 on its mod and program outputs ----------------
xls    o2p o2n o1p o1n ck4 fdp fdn fdiv mo3 mi2p mi2n m0 m1 m0p m0n m1p m1n vdd33 vdd 0 lvlshift
xc2    o1p o1n mi2p mi2n m1p m1n mo2p mo2n o2p o2n ib2 vdd33 0 cml23
ib2    vdd33  ib2   50u

* ---- cell 3's mod out: a gate of its output stage's size -----------------------------
vmod   dmod   0  pwl({mod_drive(vdd)})
xgp    mo3    dmod  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xgn    mo3    dmod  0    0    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ---- cell 1's outputs: clock at {FCK / 1e9:g} GHz, mod out held low ------------------------
{cml_clock("ckp", "o1p", FCK, RAMP + 1e-9, False, vdd33)}
{cml_clock("ckn", "o1n", FCK, RAMP + 1e-9, True, vdd33)}
vfdp   dfdp   0  dc {vdd33 - 0.3:.4g}
rfdp   dfdp   fdp   {R_CML:.4g}
vfdn   dfdn   0  dc {vdd33:.4g}
rfdn   dfdn   fdn   {R_CML:.4g}

* ---- M[1:0] = 0 behind 1 kOhm --------------------------------------------------------
vm0    dm0    0  dc 0
rm0    dm0    m0    1k
vm1    dm1    0  dc 0
rm1    dm1    m1    1k

* ---- wire loads; cell 1's mod input on cell 2's mod out ------------------------------
cw1    o1p    0  {C_CLOCK:.3g}
cw2    o1n    0  {C_CLOCK:.3g}
cw3    o2p    0  {C_CLOCK:.3g}
cw4    o2n    0  {C_CLOCK:.3g}
cw5    mi2p   0  {C_SIGNAL:.3g}
cw6    mi2n   0  {C_SIGNAL:.3g}
cw7    m0p    0  {C_SIGNAL:.3g}
cw8    m0n    0  {C_SIGNAL:.3g}
cw9    m1p    0  {C_SIGNAL:.3g}
cw10   m1n    0  {C_SIGNAL:.3g}
cw11   mo2p   0  {2 * C_SIGNAL:.3g}
cw12   mo2n   0  {2 * C_SIGNAL:.3g}
cw13   mo3    0  {C_SIGNAL:.3g}
cw14   fdp    0  {C_SIGNAL:.3g}
cw15   fdn    0  {C_SIGNAL:.3g}
cw16   ck4    0  {C_CLOCK:.3g}
cw17   fdiv   0  {C_CLOCK:.3g}

* ---- cell 2's reference starts at its level -------------------------------------------
.ic v(ib2)={gate:.4f}

.control
tran {STEP:.4g} {tstop:.6g} 0 {STEP:.4g} uic
let vmi = v(mi2p) - v(mi2n)
wrdata lvlshift.txt v(mo3) vmi
.endc
.end
"""


def mod_delay(t, mo, mi, vdd, start):
    """Largest delay, both edges, from mo_cmos crossing vdd/2 to the differential mod in
    crossing 0 the same way (mo high steers current to mon, so mi rises with mo). The answer
    to an edge is mi's last crossing that way before mo's next edge (or the record's end), so
    a glitch that crosses early and back reads late, never early."""
    t = np.asarray(t, float)
    late = t >= start
    rises = measure.crossings(t[late], mo[late], vdd / 2, rising=True)
    falls = measure.crossings(t[late], mo[late], vdd / 2, rising=False)
    sent = sorted([(at, True) for at in rises] + [(at, False) for at in falls])
    if len(rises) < PULSES or len(falls) < PULSES:
        raise measure.MeasureError(f"{len(rises)} rising and {len(falls)} falling mod edges, "
                                   f"not {PULSES} each")
    answers = {True: measure.crossings(t[late], mi[late], 0.0, rising=True),
               False: measure.crossings(t[late], mi[late], 0.0, rising=False)}
    worst = 0.0
    for k, (at, rising) in enumerate(sent):
        until = sent[k + 1][0] if k + 1 < len(sent) else t[-1]
        got = answers[rising]
        got = got[(got > at) & (got < until)]
        if len(got) == 0 or got[-1] - at > LIMIT:
            raise measure.MeasureError(f"no answer within {LIMIT * 1e12:.0f} ps to the mod edge "
                                       f"at {at * 1e9:.3f} ns")
        worst = max(worst, float(got[-1] - at))
    return worst


def body():
    c = sr.corner()
    where = sr.folder("lvlshift")
    gate = mirror_level(c, where)
    tstop = FIRST + (PULSES - 1) * SPACING + HIGH + TAIL
    sr.run(deck(c, gate, tstop), where, "lvlshift", minutes=20)
    t, (mo, mi) = sr.wrdata(where / "lvlshift.txt", 2)
    try:
        delay = mod_delay(t, mo, mi, c["vdd"], FIRST - 0.5e-9)
    except measure.MeasureError as error:
        raise sr.BenchError(f"mod path not measurable: {error}") from None
    swing = np.abs(mi[t >= FIRST]).max()
    sr.figure("mod_delay_ps", delay * 1e12)
    sr.figure("mod_swing_v", swing)


if __name__ == "__main__":
    sr.main(body)
