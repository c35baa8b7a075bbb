# The buffer bench ran band 16 at every corner

**Failure.** The buffer bench held the oscillator in band 16 at vctrl 0.6 V at every point
(finding T11 of the design review). Band 16 runs at 3.09 GHz at tt 27 C, 2.96 GHz at slow
125 C and 3.23 GHz at fast -40 C (the first search runs of build/bands/buffer-tt-2,
buffer-slow125-2 and buffer-fast-40-2), so at slow and fast the rows buffer_swing and
buffer_duty were judged outside the output range of 3.0625 to 3.1875 GHz.

**Cause.** The band was a constant of the bench, chosen at tt.

**Fix.** The bench searches, at each point and in each mismatch sample, for the band whose
frequency at vctrl 0.6 V lies nearest 3.125 GHz, and runs the buffer there. The search runs
inside the bench's own ngspice control block, so the kit's models load once. Each search run
sets the band inputs with `alter`, starts the oscillator from the operating point and reads
three whole cycles from 4.5 ns. The first run is band 16. The next band is the one that
1/f^2 falling 1.17 % a band (the mean of the tt band table) predicts, kept between the
highest band read at or below 3.125 GHz and the lowest read above it, until those two are
neighbours. At every point run so far the search took three runs. The bench then checks the
search in Python from the log: the bands read must rise in frequency, must include the two
neighbours that bracket 3.125 GHz (or an end band), and must give the band the control block
chose. The bench also checks that its own run reads the chosen band within 0.5 MHz of the
search over the same cycles, so the band inputs were set as the search left them.

The search reads at 4.5 ns, not at the 6 ns from which the buffer is judged, to save time. At
slow 125 C the frequency at 4.5 ns still lies about 2 MHz below its settled value (3.0 ns
read 8.7 MHz low, which is why the search does not read earlier). Where two neighbours lie
within about 2 MHz of equal distance from 3.125 GHz, the search can choose either of them.
That happened at slow 125 C. Bands 24 and 25 read 11.4 MHz below and 9.5 MHz above at 4.5 ns,
so band 25 was chosen, and it settled 11.4 MHz above. Band 24, not run, would settle about
9.5 MHz below (band 25's own drift of 1.9 MHz added), so it was probably the nearer band.

The buffer run itself now uses 50 time steps a cycle of 3.4 GHz in place of 100, and reads
the buffer over 4 ns from 6 ns in place of 6 ns. At tt 27 C, band 18 at 100 steps
(build/bands/buffer-tt-1) and at 50 (buffer-tt-50) read a swing of 0.8600 and 0.8603 Vppd
and a duty error of 0.00070 and 0.00071 %, and the oscillator 2.6 MHz lower at 50 steps
(0.083 %, the trapezoidal rule's own shortfall).

**Results.** Each run is `signoff sim signoff/epicycle.toml buffer --corner C --at temp=T
--samples 0 -j 1`.

| point | run | band | f (GHz) | swing_vppd | duty_error_pct | in_swing_vppd | CPU (s) |
|-------|-----|------|---------|------------|----------------|---------------|---------|
| tt 27 C | buffer-tt-2 | 18 | 3.1262 | 0.8603 (0.8590) | 0.00084 (0.00032) | 0.7057 (0.6945) | 99.9 (68.1) |
| slow 125 C | buffer-slow125-2 | 25 | 3.1364 | 0.8101 | 0.0025 | 0.5743 | 97.8 |
| fast -40 C | buffer-fast-40-2 | 10 | 3.1280 | 0.9018 | 0.00013 | 0.8444 | 112.7 |

Figures in parentheses are the bench before this change, in band 16
(build/bands/buffer-tt-before), and its CPU time in a copy run beside buffer-tt-2
(build/bands/buffer-old-tt). Every search
took three runs and agreed with the bench's own read within 0.01 MHz. At equal load the
bench costs 1.47 times what it did: the three search runs take about two thirds of its
ngspice time (51.6 of 79.3 s in a copy of the tt deck timed with `rusage`,
build/bands/scratch/bufprof). The other six points have not been run with the new bench.

With the kit's mismatch (`signoff sim signoff/epicycle.toml buffer --corner tt --at temp=27
--samples 20 -j 3`, build/bands/buffer-tt-samples) every sample chose band 18 in three
search runs, at 3.1244 to 3.1279 GHz. The duty error at the buffer's output ranged from
0.031 to 0.679 % (sample 17) and the swing from 0.832 to 0.880 Vppd. The 21 runs took
1994 CPU-seconds, 95 s a run.
