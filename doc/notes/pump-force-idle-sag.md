# pump: the idle force buffer pulled vforce down at 125 C

**Failure.** With force_en low, vforce at the pump's input lay below the DAC's own level:
9.4 mV at code 22 (0.52 V) at slow, 125 C, as design review U6 read it, and up to 113.6 mV
at fast. The sag lasted until the next enable. The force buffer's comment said that every
branch was off while idle.

**Cause.** While idle, fo is held at vforce so that the switches see no voltage across them.
The output stage's sink xfk (140 um, 1 um long) then leaked from fo to ground with its gate
at 0 V, and the hold took that current out of the DAC string. A copy with an ammeter in the
hold read 0.79 uA at code 22 and 1.02 uA at code 55 at slow, 125 C, of which xfk drew 0.90
and 1.10 uA (run build/pump/proto/s3-v4p-slow). The output device xfo leaks 44 nA back in.
Alone at fast, 125 C, with its gate and source at 0 V and its drain at 0.85 V, xfk drew
8.2 uA (deck build/sag/proto/c1/c1.sp).

**Fix.** An NMOS footer xfkf (140 um, 0.13 um long) is placed in xfk's source. It is on
while forcing and off while idle, so the sink's leakage passes through two off devices in
series and the node between them rises to cut it. The footer's gate is driven from feo
through 60 kOhm (rhigh, 0.5 um by 22 um). Driven straight from feo, the footer cut the sink
at once at the release and the release charge at slow rose to +1.28 pC at 0.85 V, 125 C
(run build/sag/proto/p2-f14nr-slow), against +0.079 pC with the resistor
(build/sag/proto/p3-f14-slow). At the enable the sink's own gate still ramps over about
0.3 us, so the footer's slower gate changes nothing there.

The footer's length and width were chosen on the sag deck at fast, 125 C, code 55 (runs
build/sag/proto/s1-f20-fast, s1-f40-fast, s2-f40l3-fast, s3-f10-fast and s4-f14-fast). The
shortest channel leaked least of those tried. 400 um at 0.13 um left 11.6 mV, 400 um at
0.3 um left 59.7 mV and 600 um at 0.5 um (s2-f60l5-fast) 80.8 mV. At 0.13 um, widths of 100, 140 and 200 um left -1.93, +0.12 and +3.02 mV. What
remains is the balance between xfo's leakage into fo and the footer's own, and at 140 um,
the sink's own width, it lies within 1.1 mV at every corner. The footer's drop while
forcing degenerates the sink, and the pump's supply current while forcing falls by 4.0 to
4.5 %.

The table gives the sag, the DAC's level alone less vforce with the pump idle beside it, at
each corner's supply and 125 C, with vctrl and vc2 held at the code's level and the bleed on
(op decks). A negative figure means vforce lies above the DAC's level. The runs without the
footer are build/sag/s0-base-CORNER and those with it build/sag/s5-final-CORNER. With the
footer the sag is within 0.01 mV at -40 C and within 0.1 mV at 27 C at every corner.

| corner | footer | code 5 (0.35 V) | code 22 (0.52 V) | code 30 (0.6 V) | code 55 (0.85 V) |
|---|---|---|---|---|---|
| tt | without | 14.78 mV | 25.49 mV | 31.21 mV | 51.24 mV |
| tt | with | -0.74 mV | -0.88 mV | -0.89 mV | -0.73 mV |
| slow | without | 5.26 mV | 9.37 mV | 11.62 mV | 19.57 mV |
| slow | with | -0.83 mV | -1.03 mV | -1.08 mV | -1.04 mV |
| fast | without | 34.21 mV | 57.89 mV | 70.32 mV | 113.57 mV |
| fast | with | -0.54 mV | -0.48 mV | -0.40 mV | +0.12 mV |

**Cost.** The next table gives the pump's figures before and after the footer. The runs
before are build/pump/pumpdc-CORNER and build/pump/pumpstep-CORNER. The runs after are
build/sag/pumpdc-CORNER and build/sag/pumpstep-CORNER (signoff sim, pumpdc and pumpstep).
Every row stays met. The late charge at fast moved from -0.010 pC (0.6 V, -40 C) to
+0.012 pC (0.85 V, 125 C).

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| cp_window (%) | 4.12 | 4.12 | 3.72 | 3.72 | 4.46 | 4.46 |
| icp_r2_tracking (%) | 0.96 | 0.96 | 2.28 | 2.28 | 1.42 | 1.42 |
| force_rout_vctrl (Ohm) | 0.092 | 0.095 | 0.162 | 0.167 | 0.059 | 0.061 |
| force_rout_vc2 (Ohm) | 12.30 | 12.30 | 20.33 | 20.34 | 6.87 | 6.87 |
| force_level_err (mV) | 1.013 | 1.029 | 0.771 | 0.788 | 1.264 | 1.281 |
| force_settle (ns) | 188.2 | 188.2 | 254.1 | 256.1 | 141.1 | 143.1 |
| pump supply while forcing (mA) | 2.541 | 2.438 | 2.244 | 2.156 | 2.896 | 2.765 |
| icp_settle (ns) | 82.6 | 82.6 | 112.9 | 112.9 | 65.0 | 65.0 |
| icp_gain_sustained (%) | 0.37 | 0.37 | 1.42 | 1.42 | 0.75 | 0.75 |
| release_charge (pC) | 0.110 | 0.110 | 0.077 | 0.079 | 0.142 | 0.141 |
| release_charge_late (pC) | 0.009 | 0.011 | 0.021 | 0.021 | 0.010 | 0.012 |
