# ==============================================================================
# cml23.py: CML 2/3 cell bench at the oscillator's amplitude floor
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches import spicerun as sr  # noqa: E402

# input
FIN       = 3.5e9         # cell 1's highest input frequency
TIN       = 1 / FIN
FLOOR     = 0.26          # tank differential peak: the oscillator's lowest (slow, band 0)

# run
RAMP      = 1e-9          # supply ramp from 0
SETTLE    = 5e-9          # mirrors preset, cells settle after the ramp
NEED      = 24            # output cycles counted
STEPS     = 25            # largest time step: a 25th of an input cycle

# wire loads
C_CLOCK   = 10e-15        # clock nets between blocks
C_SIGNAL  = 5e-15         # mod, program and fd nets


def mirror_level(c, where):
    """Gate voltage of the kit's hv NMOS diode (w 2 um, l 1 um) at 50 uA at the corner.

    Every tail reference in the deck is such a diode fed 50 uA; the transient presets its
    node there, since the buffer's reference filter takes 70 ns from 0 V and a deck holding
    a powered cml23 has no DC operating point on this ngspice."""
    text = sr.run(f"""* mirror level at the corner
{sr.includes()}
iref vdd33 gref 50u
vs33 vdd33 0 dc {c["vdd33"]}
xmd gref gref 0 0 sg13_hv_nmos w=2u l=1u ng=1
.control
op
print v(gref)
.endc
.end
""", where, "mirror")
    found = sr.measures(text.replace("v(gref)", "gref"))
    if "gref" not in found or not 0.3 < found["gref"] < 2.5:
        raise sr.BenchError("the mirror level's operating point is missing or implausible")
    return found["gref"]


def deck(c, gate, tstop):
    vdd, vdd33 = c["vdd"], c["vdd33"]
    step = TIN / STEPS
    half = FLOOR / 2
    return f"""* cml23 cell bench: cell 1 at {FIN / 1e9:g} GHz, tank {FLOOR} V differential peak
{sr.includes("spice/lvlshift.sp", "spice/buf.sp")}

* ---- supplies -------------------------------------------------------------------
vs33   vdd33  0  pwl(0 0 {RAMP:.3g} {vdd33})
vs12   vdd    0  pwl(0 0 {RAMP:.3g} {vdd})

* ---- bias block's 50 uA into each reference -----------------------------------------
ib1    vdd33  ib1   50u
ib2    vdd33  ib2   50u
ibb    vdd33  ibb   50u
ibr    vdd33  gref  50u

* ---- tank at the floor: vdd33 centre tap, both sides -------------------------------
btp    tp     0  v = v(vdd33) + {half} * sin(2 * pi * {FIN} * time)
btn    tn     0  v = v(vdd33) - {half} * sin(2 * pi * {FIN} * time)

* ---- oscillator's coupling and replica bias -----------------------------------------
xco1   tp     inp    cap_cmim  w=10u  l=10u
xco2   tn     inn    cap_cmim  w=10u  l=10u
xro1   inp    vrep   0  rppd  w=0.5u  l=3.8u
xro2   inn    vrep   0  rppd  w=0.5u  l=3.8u
xrr    vdd33  vrep   0  rppd  w=1u    l=9.5u
xcr    vrep   0      cap_cmim  w=20u  l=20u
xmdr   gref   gref   0  0  sg13_hv_nmos  w=2u  l=1u  ng=1
xmr    vrep   gref   0  0  sg13_hv_nmos  w=2u  l=1u  ng=1

* ---- cell 1 (under test), cell 2 on its output, level shifter on both --------------
xc1    inp inn mo2p mo2n m0p m0n fdp fdn o1p o1n ib1 vdd33 0 cml23
xc2    o1p o1n mi2p mi2n m1p m1n mo2p mo2n o2p o2n ib2 vdd33 0 cml23
xls    o2p o2n o1p o1n ck4 fdp fdn fdiv mo3 mi2p mi2n m0 m1 m0p m0n m1p m1n vdd33 vdd 0 lvlshift

* ---- buffer on the same coupled nets, into the serializer's load --------------------
xbuf   inp inn bop bon ibb vdd33 0 buf
cbp    bop    0  150f
cbn    bon    0  150f

* ---- CMOS inputs behind 1 kOhm: M[0] = 1, M[1] = 0, cell 3's mod out active ---------
vm0    dm0    0  pwl(0 0 {RAMP:.3g} {vdd})
rm0    dm0    m0    1k
vm1    dm1    0  dc 0
rm1    dm1    m1    1k
vmo3   dmo3   0  pwl(0 0 {RAMP:.3g} {vdd})
rmo3   dmo3   mo3   1k

* ---- wire loads -------------------------------------------------------------------
cw1    inp    0  {C_CLOCK:.3g}
cw2    inn    0  {C_CLOCK:.3g}
cw3    o1p    0  {C_CLOCK:.3g}
cw4    o1n    0  {C_CLOCK:.3g}
cw5    o2p    0  {C_CLOCK:.3g}
cw6    o2n    0  {C_CLOCK:.3g}
cw7    mo2p   0  {C_SIGNAL:.3g}
cw8    mo2n   0  {C_SIGNAL:.3g}
cw9    m0p    0  {C_SIGNAL:.3g}
cw10   m0n    0  {C_SIGNAL:.3g}
cw11   m1p    0  {C_SIGNAL:.3g}
cw12   m1n    0  {C_SIGNAL:.3g}
cw13   mi2p   0  {C_SIGNAL:.3g}
cw14   mi2n   0  {C_SIGNAL:.3g}
cw15   fdp    0  {C_SIGNAL:.3g}
cw16   fdn    0  {C_SIGNAL:.3g}
cw17   ck4    0  {C_CLOCK:.3g}
cw18   fdiv   0  {C_CLOCK:.3g}

* ---- references start at their level ------------------------------------------------
.ic v(ib1)={gate:.4f} v(ib2)={gate:.4f} v(ibb)={gate:.4f} v(gref)={gate:.4f} v(xbuf.gt)={gate:.4f}

.control
tran {step:.4g} {tstop:.6g} 0 {step:.4g} uic
let vin = v(inp) - v(inn)
let vout = v(o1p) - v(o1n)
wrdata cml23.txt vin vout
.endc
.end
"""


def wrong_cycles(counts, distance, need):
    """Output cycles of the wrong length with program and mod-in active and cell 2 dividing
    by 2, where the right pattern is 2, 3, 2, 3 input cycles. A cycle is wrong when it is not
    2 or 3 cycles, lies a quarter cycle or more off a whole number, or is as long as the cycle
    before it; cycles missing from the `need` expected count as wrong too."""
    counts = np.asarray(counts, int)
    distance = np.asarray(distance, float)
    if counts.shape != distance.shape:
        raise measure.MeasureError("counts and distances differ in length")
    bad = ~np.isin(counts, (2, 3)) | (distance >= 0.25)
    bad[1:] |= counts[1:] == counts[:-1]
    return int(bad.sum()) + max(0, need - len(counts))


def body():
    c = sr.corner()
    where = sr.folder("cml23")
    gate = mirror_level(c, where)
    tstop = RAMP + SETTLE + (NEED + 2) * 2.5 * TIN
    sr.run(deck(c, gate, tstop), where, "cml23", minutes=20)
    t, (vin, vout) = sr.wrdata(where / "cml23.txt", 2)

    start = RAMP + SETTLE
    ins = measure.crossings(t, vin, 0.0)
    outs = measure.crossings(t, vout, 0.0)
    outs = outs[outs >= start]
    try:
        counts, distance = measure.cycle_counts(ins, outs[:NEED + 1])
    except measure.MeasureError:
        counts, distance = np.array([], int), np.array([])

    window = t >= start
    peak = 0.5 * (vin[window].max() - vin[window].min())
    sr.figure("count_errors", wrong_cycles(counts, distance, NEED))
    sr.figure("cycles_counted", len(counts))
    sr.figure("input_peak_v", peak)
    print("bench: counts " + " ".join(str(n) for n in counts), file=sys.stderr)


if __name__ == "__main__":
    sr.main(body)
