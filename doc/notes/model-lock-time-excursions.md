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

**Next attempt.** A sampled transfer: the pump charges a hold capacitor, and a switch
shares it with the filter once a cycle at a fixed time after the pulses have ended. In the
model the last row cut the largest 1 us error to under 0.17 ppm at 0.36 and 0.6 V at tt and
at 0.36 V on the slow and fast parameters of build/lead/model_slow and model_fast (0.45 ppm
at 0.84 V at tt), and from a start with the divider's phase not aligned the error stayed
within 1 ppm after 3.6 to 4.8 us. It needs a circuit: the hold node swings Icp w / Cs (0.21 V at code
13 with 2 pF, more at the codes slow and fast choose), which the pump's 1.2 V supply and the
0.85 V top of the window do not leave room for, so the hold, the filter's C1 and the pump's
compliance are to be designed together, then run A, run B and the model's pump parameters
measured again.
