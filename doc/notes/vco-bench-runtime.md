# The oscillator bench took about 15 CPU-minutes a point

**Failure.** The oscillator bench's share of CI is 4 CPU-minutes a point. The bench read every
band at vctrl 0.35 and 0.85 V in one transient of 311 ns at 2.7 ps steps (100 a cycle of
3.7 GHz): up through the bands at 0.85 V, a vctrl step, and down at 0.35 V. Over the nine
points it took 882 to 1299 s of ngspice analysis time a point (895 s at tt 27 C in
build/sim/vco-2), with two points at a time beside other runs.

**Cause.** A level can only be read once the tank has settled, and most steps of that bench
were slow ones. Counting in binary, most band steps switch units out, and several bits often
move together. A unit switched out settles in 3 to 6 ns. In a scratch deck of the bit-4
driver and switch at tt, the switch's channel charge drove the unit's nodes to -0.9 V, where
the switch conducts again with its gate at 0 V, until the 20 kOhm resistors drain the
charge. A unit switched in settles within 1.5 ns. Each vctrl step cost a further 15 ns, and
the frequency still crept by 0.15 MHz/ns when it was read (vco-sweep-lag.md).

**Fix.** The bench now runs two transients of 91 ns, one after the other, one at each end of the
window. Each starts from its own operating point with vctrl held, so there is no vctrl step.
The bands are visited in reflected Gray code from band 16 down to band 0. Every step moves
one bit, the one-unit bit moves most often, and the only bit-4 step switches sixteen units
in. Each level lasts a time set by the bit that moves and its direction (3.6 to 5.6 ns out,
1.25 to 4.0 ns in). It is read over its last whole cycle before the next step's switch gate
leaves its rail by 10 % of vdd33, because the tank holds the old band until then. One cycle
is enough, since the cycle-to-cycle frequency of a settled level varies by a few hundredths
of a MHz. A level whose own switch gate has not passed mid-rail when its read begins fails
the bench.

The level times come from a scratch run at tt 27 C with the same order and levels of 3.5 to
6 ns. For each kind of step, the time is the shortest that read every level of that kind
within 0.7 MHz of the long run, plus 0.15 to 0.25 ns. That first choice failed at slow
125 C. The bit-4 step switches in through the level shift's weak pull-up, which at that
corner was still moving the switch gate when band 8 was read at 0.35 V (124 MHz high), and
the band table rejected the result. The in-steps of bits 3 and 4, the start-up and the last
level were lengthened from that run's cycle record, and the in-steps of bits 0 and 1 so that
their switch gates pass mid-rail at least 0.3 ns before the read begins at slow 125 C.

KLU is not used. Under KLU, ngspice 45 aborts the transient on the operating point's
.nodeset ("KLU mode cannot create a new element"). Without the .nodeset, KLU gave the same
tank waveform over 6 ns and no saving.

**Results.** The table below lists the points run with the final level times through
`signoff sim signoff/epicycle.toml vco --corner C --at temp=T -j 1`, against the previous
bench at the same point (build/sim/vco-2, vco-3 and vco-fast-40, figures in parentheses).
The analysis time is the sum over both transients. The last column is the largest
difference of one level among the 64.

| point | run | analysis (s) | f_low (GHz) | f_high (GHz) | overlap_min | Vce max (V) | level difference (MHz) |
|-------|-----|--------------|-------------|--------------|-------------|-------------|------------------------|
| tt 27 C | vcofast-9 | 355 (895) | 2.8190 (2.8190) | 3.4369 (3.4368) | 0.635 (0.628) | 1.148 (1.148) | 2.22 |
| slow 125 C | vcofast-8 | 329 (882) | 2.6983 (2.6983) | 3.3015 (3.3015) | 0.587 (0.577) | 1.164 (1.165) | 2.40 |
| fast -40 C | vcofast-10 | 446 (1253) | 2.9573 (2.9574) | 3.5819 (3.5818) | 0.668 (0.663) | 1.170 (1.170) | 2.00 |

Reverse Veb stayed at 0 V. The largest differences are at bands 28 to 31 at 0.35 V, which
the previous bench read within 15 ns of its vctrl step while the frequency was still
creeping upward. Every other level agrees within 1.33 MHz. At tt 27 C the scratch run with
long levels read all 64 levels within 0.49 MHz of the new bench. The other six points have
not been run with the new bench.

Analysis times follow the machine's load, so the two benches were also run at the same time
at tt 27 C (scratch runs, one ngspice process each, the new bench's transients one after the
other, with 1.1 ns in-steps for bits 0 and 1). The previous bench took 566 s and the new one
358 s (189 and 169 s). At 182 ns of simulated time against 311 ns, the bench is still over
its 4 minutes a point. Most of what remains is the settling of units switched out, which
takes 59 of the 91 ns of each transient.

**Later review.** In the CI rehearsal of commit 65c8335 the bench took 299 to 417 CPU seconds
a point against the plan's 240. Each sweep is 108.4 ns at 50 steps a cycle of 3.7 GHz, so
about 20 300 time points, and at tt -40 C a copy of its 0.35 V deck run by ngspice alone
took 85 976 Newton iterations (4.2 a time point) and 199 s of user time, 147 s of it in
device loads. The table below lists the levers weighed at that point.

| lever | finding | taken |
|---|---|---|
| cell 1's power-up deck | the same text at both window ends (output levels equal to six digits) | yes, it runs once a point |
| level times | out-steps take 63 of the 108.4 ns, and their worst spread is already 0.94 MHz | no |
| in-steps, start-up, last level | recomputed from the rehearsal's cycle records at nine points, 0.1 to 0.5 ns each could go (spread under 0.9 MHz, reads within 0.5 MHz), 4 ns a sweep, with the gate-to-read margin down to 0.1 ns | no |
| one transient for both ends | with the varactor gates' 3.5 ns (vco-sweep-lag.md), a 0.5 V vctrl step of about 50 MHz needs some 18 ns to come within 0.3 MHz, three times the start-up it saves (an estimate, not run) | no |
| 40 steps a cycle | 16 267 time points and 70 962 iterations (147 s), every level 0.040 to 0.061 % lower, largest spread 0.80 against 0.62 MHz | no |
| abstol 1e-10 | 2 % fewer iterations on a 16 ns copy, no time saved | no |

The level times were recomputed by reading each level's last three whole cycles as if its
next step came earlier, so the settling of the levels before it is that of the present
schedule. The 40-step run is a copy of the tt -40 C deck at 0.35 V with only the step
changed (build/vcocut/step40-0.35). It moves every frequency by about as much as a
tolerance of 0.05 % allows, and the trapezoidal shortfall grows by half, so 50 steps stay.

With the shared deck the bench at tt -40 C (`signoff sim signoff/epicycle.toml vco --corner
tt --at temp=-40`, run build/vcocut/vco-tt-m40) printed every figure equal to the
rehearsal's, with the same time points in each sweep (20 308 and 20 296). It took 261 CPU
seconds on a machine running five to seven other simulations, against 417 s in the
rehearsal. The saving in work is one 3 ns transient of cell 1, about 4 s. The bench stays
above 4 CPU-minutes a point, since its time is the settling of units switched out, which
the band guards check.
