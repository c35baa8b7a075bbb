# CI: about 75 minutes against its 60

**Failure.** The CI rehearsal of 2026-12-21 from 04:08 UTC (clean clone of bafebba, 8 cores)
ran `make test` in 4494 s: 10 s of unit tests, 3927 s of spec runs, 556 s of planted faults.
The aim is 60 minutes, the hard limit 120.

**Where the time goes.** The spec runs end with the loop bench, the longest thread:

| part | start | end or length |
|---|---|---|
| oscillator, divider and pump points, ahead of the loop in row order | 04:09 | loop starts 04:25 |
| loop bench at tt, slow, fast (counts, divider delay, run A, run B) | 04:25 | 05:08 to 05:14 (43 to 48 min) |
| run A, second pass, reltol 3e-4 | | 1465 to 1669 s of analysis |
| run B, both passes | | 762 to 1007 s of CPU |
| planted faults, after the spec runs | 05:14 | 556 s |

The sign-off starts a bench when it reaches the first row that reads it, so the loop bench,
first read by the row power, waits behind the oscillator, divider and pump points (17
minutes). Run B starts from run A's end state (the plan: filter voltages, codes, MASH state
and phase), so the two run one after the other.

**What would bring it under 60, not done.**
1. Run B started from the calibration's predicted lock state (the fitted lock voltage on
   both filter nodes, the bleed's design offset) beside run A: the loop's thread would drop
   to about 31 minutes, CI to about 58. Run A's end state moved from the prediction by 1.9
   to 4.8 mV (vctrl, runs rt-loop-*), 60 to 150 ppm, which over run B's ten cycles is 5 to
   12 ps against the 0.5 ns span it reads its slope over. It departs from the plan's run B,
   which starts from run A's end state, and is not made here.
2. Run A's cost is the bias block, PFD and pump in transistors: at reltol 3e-4 about 140
   time points a reference cycle, about 4 Newton iterations a point and about 3 ms an
   iteration (run rel3_slow). Fewer instances (m= and Nx=) or fewer points between edges
   would cut it; a coarser reltol would not (loop-run-a-slow-wander.md). KLU was tried on
   the tt deck of run rt-loop-tt beside the same deck without it (runs klu and base): 1409
   against 1504 s of analysis, the same iteration count within 0.2 %, but freq_err_ppm
   0.158 against 0.439, a difference inside the window-to-window spread of single readings;
   6 % was not worth a second set of numerics, so it is not used.
3. The oscillator bench at about 6 CPU-minutes a point (plan 4) and the pump's 20 mismatch
   samples sit ahead of the loop bench.

The model's step response (step_error_pct, with the loop model) adds 3 us to run A, about 10
minutes a corner at today's cost, so this grows unless item 1 or 2 is taken.
