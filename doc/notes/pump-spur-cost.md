# Spur bench: the counted gain does not fit the spur rows' run time

**Failure.** The spur bench rebuilt for finding T3 (`benches/spur.py`, bench spur) counts the
oscillator at the corner with the loop benches' calibration, takes the local gain at each
lock voltage from the counted curve, balances the preset phase from two first runs and
fails when vc2 moves more than 1 mV over its window. It costs 11.1 to 12.2 CPU-minutes a
point (runs build/spur/r5-slow, r5-fast and r6-mc of 2026-12-21), against 2.7 for the
bench with the typed-in gain and the plan's 2. The spur rows run 23 points (three corners
and 20 mismatch samples), so the rebuilt bench would add about 210 CPU-minutes to CI and
take it well past 60 minutes on 8 cores.

**Where the time goes.** The calibration takes 4 to 5 minutes (a band search of five or six
oscillator transients and the counts at 0.35 and 0.85 V, at 100 steps a cycle), and each of
the three lock voltages about 2.5 (two first runs and the measured run). Counting at 50 steps
a cycle moved the gain by 0.21 to 0.23 % at tt (run steps-tt) but the slow count deck
stopped with "Timestep too small" (run r1-slow).

**Fix, not made yet.** The rows ref_spur and ref_spur_mismatch stay on the bench `pump`, whose
gain is typed in and whose preset is a constant, and that weakness stands in the pending
list (bench_spur_kvco). `make spur` runs the rebuilt bench at the three corners. Its figures
so far: -55.05 dBc worst at tt and -54.68 to -55.06 over three mismatch samples (r6-mc),
-57.87 at slow and -52.97 at fast on the version before the preset's 50 ps rule (r5-slow,
r5-fast), with vc2's drift at most 0.50 mV. A bleed of half the pump current, planted in a
copy, made it fail on vc2's drift (5.62 mV, run fault5-new-tt), where the typed-in bench
printed -56.98 dBc and met the row (run fault-old-tt).
