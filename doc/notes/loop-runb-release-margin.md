# Run B: the first divider edge after the release

**Failure.** A divider edge that reaches the PFD within its reset path after `rst` falls
(0.35 ns at slow, 0.21 ns at fast) sets the down flip-flop first, a pulse of about 4 ns of the
wrong sign (design review U4). Run B released on a fixed cycle, 5.5 reference periods before
its first measured edge, and nothing checked where the first divider edge after the release
fell against its reference edge.

**Cause.** The MASH runs while forcing, so that divider edge lies behind its reference edge
by the lock offset plus the MASH's residue at that edge, which spans about -3.9 to +3.8 VCO
periods. At the smallest offset that design review U12 took for run B, about 1.63 ns, a
residue below about -2.9 periods leaves less than 0.7 ns.

**Fix.** Run B chooses the release together with its first measured edge. Of the candidate
first edges (loop-runb-start.md) it takes only those whose first divider edge after the
release, planned from pass 1's edges, lies at least 0.8 ns behind the reference edge that
opens its cycle. Past the end of pass 1 that edge is extrapolated with the commanded moduli
and the oscillator's last period. The 0.1 ns above the 0.7 ns limit covers the difference
between the plan and pass 2. After pass 2 the bench measures the same interval as
release_margin_ns: the first divider edge after `rst` falls less the last reference edge
between the two, or, when the divider edge comes before any reference edge after the
release, less the first reference edge after it (a negative value). The bench fails under
0.7 ns, and so when the divider edge leads.

The following table gives the planned and measured margins in run B at the three corners.
At word 3172232 and start count 1035 the first candidate kept its margin at every corner.

| corner | planned, ns | measured, ns | first measured MASH edge | run |
|---|---|---|---|---|
| tt | 2.520 | 2.521 | 1042 | build/runb/tt-1 |
| fast | 2.541 | 2.542 | 1042 | build/runb/fast-2 |
| slow | 2.447 | 2.447 | 1042 | build/runb/slow-2 |

The unit tests read a known margin, a leading divider edge (negative, failing), two margins
apart, a late divider edge against the last reference edge before it, and truncated records
(refused). From start count 1053 with a 1.4 ns lead the first candidate's margin is 0.77 ns,
and the choice moves to the next edge, whose margin is 2.30 ns. Each of four broken copies
failed a test: the first reference edge taken instead of the last, the sign of a leading
edge swapped, the truncation guard removed, and the choice's margin check removed.
