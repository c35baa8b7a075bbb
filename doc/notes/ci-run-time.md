# CI: 62 minutes against its 60 after the pump rebuild

**Failure.** The CI rehearsal of 2026-12-21 from 14:50 UTC (clean clone of 65c8335, empty
HOME, 8 cores) took 4758 s and 533 CPU-minutes against the 60-minute aim. The loop's six
threads held six cores for about 45 minutes, the block points ran two at a time meanwhile,
the spec runs ended 69 minutes in and the planted faults took 725 s after them.

**Cause.** Nearly every bench was over its column in the plan, and eight runs at once cost
about 1.5 times what the same runs cost with fewer beside them. Two parts of the order
weighed most. Every block CPU-minute lands in the packing after the loop threads, so the
total counts as much as run A's thread. Each planted fault reruns its points one after
another (slow, tt and fast of divtrans for the three divider faults), so the fault phase
lasts three divtrans runs.

**Fix.** Each bench was made cheaper where it reads the same figures, every change in its
own note with the figures before and after:

| bench | change | note |
|---|---|---|
| loop_a | run A with KLU, 8 % less analysis; the counts and the divider-delay deck run side by side, two minutes off the thread | loop-run-a-klu.md |
| pump | the run stops one step past its window, KLU, a window of eight periods | pump-bench-runtime.md |
| buffer | KLU for its operating points; the search run of the chosen band is kept as the record | buffer-bench-runtime.md |
| powerup | the fall run starts 16 ns before the disable, the swing read over its last 5 ns | powerup-bench-runtime.md |
| divtrans | a 20th of an input cycle, the flip-flop deck to 12 ns | divider-bench-runtime.md |

The rehearsal of a199af5 from 19:07 UTC took 3446 s and 400 CPU-minutes. Run A's thread
ended 35 minutes in, run B's 28, the spec runs 49, and the faults took 500 s. Every row met
before was met again at every point it names.

**Not done, with the reason.**
1. KLU in run B's whole-loop deck and in the oscillator sweep: both decks failed their
   operating point with it (loop-run-a-klu.md).
2. The oscillator bench at 40 steps a cycle: 26 % fewer iterations, but every level read
   0.04 to 0.06 % lower, against the 50 steps a cycle that frequency reads need
   (vco-bench-runtime.md).
3. Two reset edges in place of three in the divider sequence: 4 % off the divider bench and
   7 % off divtrans, run on a copy at tt and slow only, so not taken before the other points
   are run (divider-bench-runtime.md).
4. Run B from one pass: pass 2 repeats pass 1's first 20 ns, but the reference's placement
   needs pass 1's divider edges before the release, so a continued run would be as long.

**Margin.** The three minutes of a199af5 were small against machine load: the same decks of run A took 1.6
times longer in one rehearsal than in another. On 2 cores the 400 CPU-minutes would take
about 200 minutes, over CI's 120; the plan's 220 CPU-minutes beyond the specification need
run A and run B at or under their columns.

**Over again after the pump rebuild.** The rehearsal of 412fea6 (2026-12-22 from 02:39 UTC,
clean clone, empty HOME, 8 cores) took 3732 s and 441 CPU-minutes, two minutes over the aim.
The spec runs ended about 53 minutes in and the faults took 522 s. The table gives the
benches that moved.

| bench | a199af5 (CPU-minutes) | 412fea6 (CPU-minutes) | cause |
|---|---|---|---|
| loop_a | 101.9 | 113.8 | the rebuilt pump's 42 devices: run A's load time per Newton iteration 2.9 to 3.7 ms at tt, with the same iterations (runs build/lead/loop_a-tt against the rehearsal of a199af5) |
| loop_b | 70.3 | 81.1 | the pump, about 13 % at tt; the point at slow rose from 22 to 32 minutes, with the pump not the cause (below) |
| pump | 36.0 | 43.3 | the pump |
| pumpdc and pumpstep | 1.9 | 6.5 | the force level deck, and the settling and gain decks in a bench of their own (pump-step-bench-runtime.md) |

The counts at run B's step cost about 40 % less a deck (loop-counts-offset.md), which took
about 4 CPU-minutes off the two loop benches.

Run B's pass 1 at slow took 540 CPU-seconds against 232 for the same pass of a199af5, with
the same 3200 time points and about 11600 Newton iterations but 2.6 times the load time per
iteration. The deck with the pump of a199af5 put back took 531 s, and the deck with band 25's
bits in place of band 26's more than 500 s (decks build/lead/p1slow, p1old, p1cp and p1b25).
What makes each device evaluation dearer at this lock point (0.515 V, 125 C) was not found;
it stands as the pending finding find_loopb_slow_cost.

Not done in this round, with the reason: run A's settling at 6 us in place of 5 us read
1.23 ppm at slow against 1.32 and cost 14 % more, so it was not kept
(loop-run-a-settling.md).
