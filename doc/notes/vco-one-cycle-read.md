# The oscillator bench read each level from one cycle, unchecked

**Failure.** The oscillator bench read every band at 0.35 and 0.85 V from the last whole
cycle before the next step, with no check that the level had settled (finding T11 of the
design review). Reread over three cycles, the cycle records of that bench at tt 27 C
(build/bands/vco-tt-before) show that the tank was still creeping at the end of many levels.
After an out-step of bit 0 (band 17 at 0.35 V) the frequency rose by 0.8, 0.3 and 0.2 MHz
over the last three cycles, and 9 of the 16 in-steps at 0.35 V left fewer than three whole
cycles between the level's own switch gate passing mid-rail and the next step. A read that overlaps a band step
spreads 4 to 23 MHz over three cycles. The bench also cost more than the 4 CPU-minutes a
point the plan gives it: 43 CPU-minutes over nine points in the lock landing's CI, at 100
steps a cycle.

**Cause.** The level times were set for a one-cycle read (vco-bench-runtime.md). A single
cycle gives no measure of settling, so a level read too early passed unseen unless it moved
the band table enough to be rejected.

**Fix.** Each level is read over its last three whole cycles. The cycle-by-cycle
frequencies of those three cycles must lie within 1 MHz of each other, and the first must
begin after the level's own switch gate passed mid-rail, or the bench fails and names the
band and the control voltage. `levels.txt` records the spread of every level. The level
times were lengthened until every level's guards held at tt 27 C, slow 125 C and fast
-40 C, in four rounds of runs under build/bands:

| runs | level times changed from the one-cycle bench | failed at |
|------|---------------------------------------------|-----------|
| vco-*-2 | in-steps of bits 0 to 3 to 1.9, 1.9, 2.1 and 2.5 ns, last level 0.5 ns | tt: band 17 at 0.35 V, spread 1.16 MHz (out-step of bit 0). slow 125 C: band 4 at 0.35 V, its switch gate passed mid-rail 1.9 ns after the step, after the read began |
| vco-*-3 | out-step of bit 0 3.9 ns, in-steps of bits 0, 2 and 3 to 2.1, 2.35 and 3.1 ns, last level 0.8 ns | slow 125 C: band 2 at 0.85 V, read before its gate passed. fast -40 C: band 19 at 0.35 V, spread 1.14 MHz (out-step of bit 1) |
| vco-*-4 | out-step of bit 1 4.1 ns, in-steps of bits 0 and 2 to 2.25 and 2.75 ns | none. Largest spread 0.94 MHz (the start-up level at slow 125 C), smallest margin from gate to read 0.16 ns (in-step of bit 1, slow 125 C) |
| vco-*-5 | start-up 6.0 ns, in-step of bit 1 2.0 ns | see the results |

Each transient lasts 108.4 ns against 90.9 ns before. The time step is 1/50 of a cycle of
3.7 GHz in place of 1/100, so each transient has about 20 100 time points against 34 200.

**Step size.** Trapezoidal integration reads an LC tank low by about (2 pi / n)^2 / 12 at
n steps a cycle. The bench was run once at tt 27 C with the level times of vco-*-3 at both
step sizes (build/bands/vco-tt-3 at 50, build/bands/vco100-tt at 100, a copy of the bench
with only the step changed). Every one of the 64 levels read 0.056 to 0.081 % lower at 50
steps (1.6 to 2.8 MHz), as that shortfall predicts for 54 to 66 steps a cycle against 108
to 132. f_low_ghz read 2.8174 against 2.8190, f_high_ghz 3.4337 against 3.4365 and
overlap_min 0.6294 against 0.6291. The largest spread was 0.83 MHz against 0.77.

**Results.** Each run below is `signoff sim signoff/epicycle.toml vco --corner C --at temp=T
-j 1`, beside the bench before this change (build/bands/vco-tt-before at tt; the slow and
fast figures of the previous bench are those of vco-bench-runtime.md).

| point | run | f_low_ghz | f_high_ghz | overlap_min | npn_vce_max_v | largest spread (MHz) | CPU (s) |
|-------|-----|-----------|------------|-------------|---------------|----------------------|---------|
| tt 27 C | vco-tt-5 | 2.8174 (2.8190) | 3.4341 (3.4369) | 0.6331 (0.6346) | 1.148 (1.148) | 0.68 | 268 (426) |
| slow 125 C | vco-slow125-5 | 2.6969 (2.6983) | 3.2988 (3.3015) | 0.5812 (0.587) | 1.165 (1.164) | 0.91 | 356 |
| fast -40 C | vco-fast-40-5 | 2.9555 (2.9573) | 3.5787 (3.5819) | 0.6654 (0.668) | 1.170 (1.170) | 0.75 | 410 |

Reverse Veb stayed at 0 V. The frequencies moved by -0.05 to -0.09 %, about what the step size alone predicts.
CPU time follows the load of the machine, which ran 7 to 11 processes on 8 cores
throughout. The bench before this change took 426 s at tt in a copy run beside vco-tt-5
(build/bands/vco-old-tt), so the new bench costs 0.63 of the old at equal load. The other
six points have not been run with the new bench.
