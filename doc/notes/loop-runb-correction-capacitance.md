# Run B: correction_ratio read low without the pump's capacitance on vctrl

**Failure.** Run B's correction_ratio read 0.767, 0.788 and 0.898 at tt, slow and fast (runs
runb-t6, runb-s6 and fr1), against 1 for a pump that gives its design current. The ten
cycles' charges scattered 13, 38 and 73 fC about the fitted line and drifted from the first
cycle to the last (loop-runb-correction-drift.md).

**Cause.** A cycle's net charge was taken as C1 and C2 times the change of vctrl and vc2, plus
the charge through R3, with C1 and C2 from the filter's own capacitors. The pump hangs about
1.1 pF more on vctrl (the force buffer's input pair, the steering, bleed and force switches),
so about a sixth of the charge that moved vctrl went uncounted. The force path also opened
only two cycles before the first measured one, and the charge its release leaves behind
still flowed during the measured cycles.

**Fix.** The bench now measures the capacitance of the whole vctrl node and the whole vc2 node
at the corner and the lock voltage. An .ac run drives vctrl, vc2 and vc3 together, with the
pump, the filter and the wires in place and the force path off, so each source's current
holds its own node's capacitance and none of R2's or R3's. The force path opens five cycles
and 1.5 ns before the first measured cycle. The slope is fitted together with an offset and a
charge drift linear in the cycle index. The bench fails when the fit's rms residual exceeds
the level that gives the slope a standard error of 8 % of the design current.

At tt (run build/loopb/first/tt) the vctrl node measured 6.08 pF against C1's 4.97 pF, and
correction_ratio read 0.976 with 2.8 fC rms left over the fit (bound 18.3 fC) and a drift of
-1.2 fC a cycle. The same record read 0.813 with the filter's own C1 and C2, and the plain
slope without the drift term read 0.974. The node capacitance accounts for the difference.
With the PFD's start mended (loop-runb-pfd-start.md), correction_ratio read 0.976, 0.975 and
0.973 at tt, slow and fast (runs build/loopb/tt, build/loopb/slow and build/loopb/fast), with
2.8, 4.0 and 3.9 fC rms left over the fit (bounds 18.3, 17.5 and 22.0 fC).
