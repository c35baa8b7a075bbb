# Run B: a drift in the cycle charges moves correction_ratio

**Failure.** With the operating point of loop-runb-operating-point.md, run B at tt read
correction_ratio 0.767 (run runb-t6), against 0.889 in the CI rehearsal of 2026-12-20 on the
same blocks. The row's window (0.75 to 1.33) is met, but with little margin. The two runs
measure different cycles: the first measured divider edge came at 29.3 ns against 34.3 ns, and
the MASH sequence from edge 890 against 891.

**Cause, as far as read.** The ten cycles' charges do not scatter at random about their fit.
Their residuals fall steadily from the first cycle to the last, by about 3.7 fC a cycle at tt
(runb-t6) and 13.1 fC a cycle at slow (runb-s6, correction_ratio 0.787). The lead times of the
ten cycles are not ordered in time, so part of that drift goes into the slope. A least-squares
fit with a term linear in the cycle's index as well as its lead time reads 0.784 at tt, 0.843
at slow and 0.857 on the rehearsal's record, with 7, 10 and 15 fC rms left over. The source
of the drift was not traced. Candidates are the force path's release two cycles before the
first measured one (loop-runb-force-release.md) and the filter's last node still settling.

**Fix.** The fit now carries the drift term, the force path opens five cycles ahead, and the
cycle charges use the whole vctrl and vc2 node capacitances (loop-runb-correction-capacitance.md).
