# CI: 57 minutes against its 60, with three to spare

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

**Margin.** Three minutes is small against machine load: the same decks of run A took 1.6
times longer in one rehearsal than in another. On 2 cores the 400 CPU-minutes would take
about 200 minutes, over CI's 120; the plan's 220 CPU-minutes beyond the specification need
run A and run B at or under their columns.
