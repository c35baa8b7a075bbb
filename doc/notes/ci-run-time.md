# CI: about 79 minutes against its 60

**Failure.** The CI rehearsal of 2026-12-21 from 14:50 UTC (clean clone of 65c8335, empty
HOME, 8 cores) took 4758 s and 533 CPU-minutes. The aim is 60 minutes and, for a 2-core
machine, about 220 CPU-minutes; the hard limit is 120 minutes. The rehearsal of 04:08 UTC on
bafebba took 75 minutes with run A and run B in one bench.

**Where the time goes.** Run B is now its own bench (loop_b) beside run A (loop_a), and the
loop's rows come first, so both benches start at once. The spec runs then fall as follows.

| part | start | end or length |
|---|---|---|
| loop_a at three corners (counts, divider delay, run A) | 14:51 | 41 to 44 CPU-minutes each, about 15:40 |
| loop_b at three corners (counts, set-up, two passes) | 14:51 | 24 to 31 CPU-minutes each |
| vco, divider, pump, powerup, buffer, pumpdc, divtrans and logic points | two cores until loop_b ends, then more | spec runs end 15:59 |
| planted faults (three divider faults on divtrans, one on pumpdc, two on logic) | 15:59 | 725 s |

Run A's decks are the ones of the rehearsal of 04:08 UTC and gave identical figures, but
took 2475 to 2652 s of CPU against 1465 to 1669 s of analysis then; the vco bench, whose new
reads cost 4.5 CPU-minutes at tt in a run of 13:00 UTC, took up to 7.0 here. Eight runs at
once on this machine cost about 1.5 times what the same runs cost with fewer beside them.
Every bench but pumpdc and logic is over its column in the plan (README, section CI).

**What would bring it down, not done.**
1. Run A: its end state lies 1.9 to 4.8 mV from the predicted lock voltage and the phase needs 3.5 to 4.7 us
   to settle within 1 ps, so 5 us of settling precede the 2 us window. The force buffer's
   level error (up to 31 mV, finding T4) and the counts' 830 ppm offset (T18) are the next
   block repairs; once the preset lands within a few mV the settling can shrink.
2. Run B: pass 2 simulates 138 ns because the force path opens five reference cycles before
   the first measured one. A pass 2 that starts from pass 1's state just before the release
   would save about 50 of those ns, a share of pass 2's 17 to 22 CPU-minutes.
3. The three divider faults rerun divtrans at three corners each (35 CPU-minutes, 4 to 5
   a point against divtrans' 2.5 when run alone).
4. The oscillator and divider benches (54 and 67 CPU-minutes) were cut once already; the
   divider bench's 25 steps a cycle and the oscillator's level times are the levers left.
