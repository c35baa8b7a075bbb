# pump: a preset read too soon after the release left vc2 drifting

Failure: with the preset phase corrected from a first run read 3 to 7 periods after
force_en fell, and the spur read from 6 periods after it, vc2 drifted 1.02 mV over the
measured window at 0.35 V at tt (build/spur/try2) and 1.04 mV at slow (build/spur/r2-slow).

Cause: the pump's net charge at a constant phase offset keeps changing for about 100 ns
after the release, longer at slow. At 0.6 V at tt it went from +0.7 uA, 3.5 periods after
the release, to -2.43 uA from 12.5 periods on, while the offset stayed within 15 ps; at
slow at 0.35 V it was still +6 uA 5.5 periods after the release. A first run read in that
time finds the wrong balance, and a window that starts in it drifts whatever the preset.
The force path also leaves the filter away from vforce: the charge-weighted level of C1
and C2 over the period after the release was 16.7 mV above vforce at 0.35 V, 4.9 mV above
at 0.6 V and 12.2 mV below at 0.85 V at tt, so an oscillator centred on vforce pulls in
during the window.

Fix: the first runs and the measured window start 12 periods after the last forced
reference edge, and the oscillator is centred on the level a short run finds over the period
after the release. A preset read from one first run at the pump's design current still fell
short: at 0.85 V at tt a preset step of 187 ps moved the window's offset by 98 ps, the loop
taking back the rest, and the charge moved 66 to 80 % of Icp / Tref per unit offset, so
vc2 drifted 0.74 mV at tt and 1.08 mV in one of three mismatch samples (build/spur/r4-mc).
Two first runs of the same centre, the second from the first's corrected preset, now give
the preset where the line through their charge rates crosses zero.
When the first guess was already within 7 ps of balance, the two runs' rates differed by
their noise alone and the line through them was lost (0.049 Icp / Tref, one mismatch
sample at tt, build/spur/r5-mc), so the second run now starts at least 50 ps from the
first.
