# Divider: the planted extra count, from run A's counter to the transistor divider

**Failure.** The first planted fault for finding R10 (a divider that counts one extra for
M >= 30) changed run A's behavioural counter in `benches/cosim/loop_settle.sv`. No
transistor row reads that counter, so the divider rows could never catch it.

A second attempt moved the slip into `spice/divider.sp`: cell 5's p input wired to M[5]
instead of M[4], which should make moduli 32 to 47 count 16 extra. The transition bench
still printed moduli_failed 0 at tt and at slow, with every cycle counted exactly as on the
unpatched divider (runs p4-divtrans-tt and p4-divtrans-slow of 2026-12-21).

**Cause.** Cell 5 is released for one output cycle at a time. It reads p on its second
rising clock edge, after the fdiv edge that starts the cycle, so it reads the next
entry of the M register, and the swallow it arms falls in the next cycle. In the bench's
sequence that next cycle either has the extension off or loses the swallow when cell 5 is
held again on its next falling edge. In a record of cell 5's nodes at tt, the swallow armed
in the first of two 33 cycles held q low at the start of the second, and both still counted
33.

A count one higher for every modulus from 30 cannot be planted with one wire either. Only
cells 1 and 2 move a count by one or two VCO cycles, and they read M[0] and M[1] alone,
while 30 to 33 share no pattern in those two bits.

**Fix.** The planted slip is M[0] and M[1] swapped on the level shifter's inputs
(`tests/cases/faults/divider_extra_count.patch`). Cell 1 then reads M[1] and cell 2
reads M[0], so a cycle counts M[0] - M[1] more than commanded. Moduli 17, 21, 25, 29 and 33
count one extra and 18, 22, 26 and 30 one fewer. The transition bench counted 34 for each
33 and 18 for each 17, and printed the following.

| corner | moduli_failed | run |
|---|---|---|
| tt | 2 | divtrans-tt |
| fast | 2 | divtrans-fast |
| slow | no figure, the bench stopped | divtrans-slow-crash |
| slow, fdiv edges past the last input edge dropped | 2 | divtrans-slow |

The unpatched divider printed moduli_failed 0 at tt (run divtrans-tt-clean).

At slow the extra cycles pushed the last fdiv edge to 6 ps before the end of the record,
past the last rising input edge, and the bench stopped in `cycle_counts` instead of counting
that cycle as never come. The divider check now drops fdiv edges past the last input edge
before the count, so such a cycle counts as miscounted (unit test in `tests/test_divider.py`).
The last row above was run on a copy with that change.

Run B of the loop on a patched copy at tt printed count_errors 3 of its ten cycles, against
0 unpatched, and then stopped at its check of the first cycle (0.672 ns off the predicted
phase, limit 0.2 ns), so the row lock_count got no value (runs loop_b-tt and loopb/tt of
2026-12-21). Miscounted cycles ahead of the measured ones would move that edge, but the
cause was not looked into.
