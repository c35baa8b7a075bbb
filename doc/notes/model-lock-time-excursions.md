# Loop model: the lock time is set by rare excursions

**Failure.** lock_time read 23.2 us at slow and 29.7 us at fast against 15 us (model bench,
runs build/lead/model_slow and build/lead/model_fast), while most of the seven cold starts
at each corner were within 1 ppm by 9.6 to 13.2 us after the start.

**Symptom.** After the acquisition the triangular 1 us average of the MASH-removed error stays
between 0.2 and 0.8 ppm, with rare excursions of 1.0 to 1.2 ppm (at tt, the channel at ratio
25.01 has one 14 us after its release, and the channel locking at 0.36 V one about 22 us
after it). The figure is the time after which every window stays within 1 ppm, so the last
excursion sets it.

**Attempt 1.** The Kvco counts were shortened from 275 to 160 reference cycles each, since
the line fit over every prescaler sample reads the slope well below one count: the release
moved from 10.9 to 11.7 us to 6.0 to 8.8 us after the start, with the same pump codes at tt.
The acquisition from the release to 1 ppm takes about 4 to 5 us. The excursions remain, so
the row stays open with its figure.

**Cause.** The excursions are the pump's charge moment folding the MASH's swing into the
band. An up pulse starts on the reference edge and ends on the divider edge, so its charge
Icp w arrives with its centre w/2 after the edge. The filter's proportional path turns a
charge that arrives later into less phase at the next few edges, about Kvco Icp R2 (w²/2) /
Tref in all, and w carries the MASH's phase swing d (0.42 ns rms at 3.125 GHz). The d² part
of w² has a spectrum reaching down to DC, so the loop sees it as white phase noise at its
input, estimated at about 0.5 ps a sample. The locked loop's MASH-removed phase then sits near
-320 dB s²/Hz from 0.5 to 2 MHz, 36 dB above the MASH's own linear share at 1 MHz, and
falls 20 dB a decade below. The area of the proportional kick, R2 (C2 / (C1 + C2))², does
not depend on C1, R3 or C3, and any charge that depends linearly on the divider edge's time
has a moment quadratic in it, so no pulse arrangement of the present pump cancels it.

These were runs by hand of the model (model/loop.py) on model/params_tt.json, started
locked at the channel locking at 0.36 V (band 19, code 13, ratio 24.9594) and run 100 us,
with the MASH sequence of the NumPy reference and the triangular average from 15 us on:

| Change to the model                          | rms, ppm | largest, ppm |
|----------------------------------------------|----------|--------------|
| none                                         | 0.273    | 1.148        |
| pump code 9 (bandwidth about 30 % lower)     | 0.212    | 0.872        |
| C1 doubled                                   | 0.263    | 1.084        |
| C3 doubled, or R3 doubled                    | 0.270    | 1.127        |
| pump and bleed currents flat in voltage      | 0.290    | 1.213        |
| straight tuning curves                       | 0.266    | 1.115        |
| PFD reset delay removed                      | 0.278    | 1.171        |
| bleed doubled, halved or removed             | 0.255 to 0.340 | 1.08 to 1.31 |
| each pulse's charge delivered on its reference edge | 0.077 | 0.273   |
| pump into a 2 pF hold, shared with a 3.6 pF C1 at Tref / 2 + 1 ns | 0.029 | 0.093 |

**Attempt 2, the fix.** The pump now joins C1 to R2 and to R3 through two transmission gates
(spice/cp.sp, "transfer switch"), driven by a NOR of ref, up and dn, so they conduct only while
the reference is low and no pulse is on. A pulse's charge waits on C1, where the pump already
worked, so the pump's swing is unchanged, and it leaves for C2 and C3 at the reference's fall
whatever the pulse's width. Each resistor has its own switch: with one switch for both, the
open pair joined vc3 to vc2 through R2 + R3, and in the model that loop settled with more than
twice the overshoot once R2 and R3 were halved. The model carries the switches as
conductances present from the reference's fall, less a closing delay, to its rise, and only
while no pulse is on, each with its resistance measured over the window. The linearised loop
averages R2 and R3 over that share and counts the hold as delay.

The first switches were 40 and 20 um pairs with the PMOS twice the NMOS. Their channel and
overlap charge, dumped onto vg3 at every edge, put 17 mV of ripple on vc3 (scratch deck of the
pump and filter at tt with fixed pulses), so ref_spur read -47.3 to -48.0 dBc at the three
corners (build/gate/pump_*), and run A, whose state the model cannot carry those kicks in, read
model_agreement 15.2 % at tt. Equal widths and a 5 um pair for R3's switch, whose charge lands
on vc3, cut the ripple to 3 mV. R2's switch reads 53 to 294 Ohm over 0.3 to 0.9 V at tt and
R3's 229 to 1200 Ohm (model bench parameters, build/gate2/modelparams_tt).

With those switches, R2 at 2.85 and R3 at 3.4 kOhm and the switches taken to close on the
reference's fall, run A read model_agreement 11.2, 15.0 and 7.5 % at tt, slow and fast (CI
rehearsal of 65f102f), the model's recovery from the release slower than run A's. The NOR's
output rises through three series PMOS, so the switches close about 0.6 ns after the fall:
the model bench now reads that delay from the conduction of R2's switch over a cycle (half
the difference of two copies driven 10 mV either side, so the gates' own charge cancels),
583 ps at tt. With it the same run A records read 8.8 % at tt and 9.6 % at slow (scratch
runs on build/gate2/la_tt and la_slow), and the linearised loop read 1.33 to 1.44 MHz at tt,
since R2 and R3 conduct 43 % of the cycle rather than half. R2 and R3 were cut to 2.4 and 2.75
kOhm to bring the bandwidth back.

The model bench then met lock_time at every corner (signoff sim, model, build/gate4/model_tt,
model_slow and model_fast, 2026-12-23):

| corner | worst lock time, us | channels, us | bandwidth, MHz | margin, deg |
|---|---|---|---|---|
| tt | 12.54 (search_ref) | 8.72 to 12.54 | 1.121 to 1.227 | 56.8 |
| slow | 13.52 (ratio 24.99, late release) | 10.21 to 13.52 | 1.152 to 1.328 | 58.1 |
| fast | 12.99 (search_ref) | 9.95 to 12.99 | 1.095 to 1.170 | 53.6 |

The CI rehearsal of dca0180 gave the same model rows and read model_agreement 8.3, 7.2 and
12.1 % at tt, slow and fast, and ref_spur -57.95 dBc at worst (fast).
