# Loop model: the MASH's phase jitter at the divider edges

**Failure.** The first lock-time measure, the MASH-removed frequency error averaged over
1 us with equal weight, never stayed within 1 ppm in the model's cold starts at tt. Once
locked it read 0.5 to 0.6 ppm rms with peaks of 1.6 to 2.4 ppm (the model
bench's seven cold starts on model/params_tt.json, run by hand on 2026-12-22), so every lock time failed.

**Cause.** An equal-weight average over 1 us is the phase difference of its two end edges
over 1 us. The locked loop's divider edges carry about 0.4 ps rms of phase jitter about a
straight line (0.35 to 0.48 ps over the seven channels at tt), the loop's response to the
MASH's quantization at offsets far above its bandwidth, where the MASH's phase noise is
largest and the filter's C1 and R3 C3 only partly remove the pump's ripple. Two such edges
1 us apart give 0.57 ppm rms. The jitter is not numerical (an independent RK4 run agreed
with the model to 0.006 fs over 1 us) and not from the pump's or the oscillator's curvature:
with flat pump currents and a straight tuning curve it was unchanged (1.91 ppm peak against
1.90). C1 four times larger cut it to 0.78 ppm peak, and C3 with 1.5 or 3 pF more to 1.27 and
1.02 ppm, at 54 and 50 degrees of phase margin, so the filter cannot remove it within the
margin's limit.

**Fix.** The measure averages over 1 us with a triangular weight: the MASH-removed phase is
averaged over each half of the window, and their difference is divided by the distance of
the halves' mean times. Each end then averages about 62 edges, so the same jitter reads
about 0.1 ppm rms. The unit tests read a decaying error against both closed forms, and
white edge jitter of 0.4 ps rms at 0.4 to 0.8 ppm rms with equal weight and under 0.15 ppm
rms with the triangle. A copy with the halves swapped failed the triangle's closed-form test.

The same jitter also enters any frequency read from two single edges, such as run A's lock
figure from two reference edges 2 us apart (about 0.28 ppm rms from 0.4 ps at each end).
Run A's edges were not compared with the model's, so that part of run A's wander stays a
finding.
