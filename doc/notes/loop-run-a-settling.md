# Run A read 1.84 ppm at tt after 4 us of settling

**Failure.** The first whole loop bench at tt (`signoff sim signoff/epicycle.toml loop
--corner tt`) chose band 18, a lock voltage of 0.5356 V, Kvco 109.8 MHz/V, pump code 13 and
force code 24, released the loop with the divider 1 ns later than its locked place and read
freq_err_ppm = 1.84 over the 2 us window that opens 4 us after the release, against the
specification's 1 ppm.

**Cause.** Two parts, read from the oscillator's phase at every reference edge of the run:

1. The preset was 12 mV above the lock voltage on C2, not the 5 mV the plan allowed for. The
   force code's step gives 4.4 mV (0.540 V for 0.5356 V). The force buffer's offset put vctrl
   3.3 mV and vc2 4.9 mV above vforce at the operating point, and in the 80 ns of force with the
   MASH running and the reference 3 ns ahead, the pump's net up current raised vc2 by another
   2.7 mV. C2 drains that error with a time constant near R2 C2 (0.9 us): the frequency error
   read over 0.25 us windows was -186 ppm at 1.35 us, -10 ppm at 3.5 us and still moved the
   phase by about 3 ps in the first 0.6 us of the window.
2. Once settled, the oscillator's phase at single reference edges wanders 0.82 ps rms (4.5 ps
   from peak to peak over the last 1.6 us), with power from 0.5 MHz up to 63 MHz. Two edges
   2 us apart then differ by about 0.6 ppm rms from this alone, against the 80 fs of MASH
   jitter the plan expected.

**Fix.** Run A settles 5 us before its window. The same run A at tt (the bench's run A code
with the calibration of the run above, started by hand) read 0.83 ppm. The bench with 5 us,
run again after other blocks had changed (`signoff sim signoff/epicycle.toml loop --corner tt`
and `--corner slow`), read 0.42 ppm at tt (band 19, force code 31) and 2.84 ppm at slow (band
25, force code 39). At slow the force path left vc2 9 mV below the lock voltage at the release,
but the phase had settled by 3 us: from there it wandered 8 ps from peak to peak, and the
window's two edges fell 5.7 ps apart. The wander of part 2 is therefore what keeps the row
open. A run with a tighter reltol later told the two candidates apart: the wander is the
simulator's own charge error at reltol 1e-3, not the pump folding the MASH's noise down
(loop-run-a-slow-wander.md). The force path should also land vc2 within a few mV of its code
(the buffer's offset and the pump's current during force). Run A with 5 us costs about 1.2
times the 4 us run.

**Again at slow, with the rebuilt pump.** With the two-stage force buffer, the buffered
reference line, the dummy trim, the PFD held by `rst` until the release and the counts at
run B's step, run A read 0.49 ppm at tt and 1.32 ppm at slow after 5 us (runs
build/lead/loop_a-tt and loop_a-slow), and 0.58 ppm at fast after 6 us (loop_a6-fast). The
counts now choose band 26 at slow with the lock at 0.515 V, where the rehearsal of a199af5
had band 25 at 0.692 V.

The oscillator's phase, fitted by a line over 2 us windows, still moved at -6.4, -1.6, -0.9
and -0.5 ppm in the windows from 3, 4, 5 and 6 us at slow, where the rehearsal of a199af5
read -5.2, -2.6 and +0.2 ppm from 3, 4 and 5 us. At tt and fast the new loop settles as fast
as the old one or faster. Single edges wander about 0.5 ps rms on top, which moves a
two-edge figure by about 0.35 ppm rms.

| attempt | change | freq_err_ppm at slow | run |
|---|---|---|---|
| 1 | the bench as it stands, 5 us of settling | 1.320 | build/lead/loop_a-slow |
| 2 | 6 us of settling, 14 % more run time | 1.230 | build/lead/loop_a6-slow |
| 3 | bleed steered into dum while forcing, force switches driven and balanced, idle footer, C2 at 112 pF (lpf-zero-at-slow.md); 5 us of settling | 0.235 | build/s22/loopa_slow |

Two copies of attempt 1's deck, run to 3 us, tested the new parts of the pump: with the
dummy trim's source and sink removed (build/lead/v1), and with the bleed on from the start
(build/lead/v2), vc2 followed the same path within 1.5 mV and the phase settled no faster.
Neither part is therefore the cause. The slow tail belongs to the loop at this lock point,
where the pump code from the counted gain (13) and the slow corner's 11 % lower pump current
leave the bandwidth lowest. Two more copies to 3 us raised the pump code from 13 to 15 and 17 (build/lead/c15 and c17).
The phase's frequency error over 1 to 2 us fell from -137 to -110 and -86 ppm, and over 2 to
3 us from -37.5 to -27.7 and -25.7 ppm, but vc2 returned along the same path in all three
(537 to 539 mV at 0.5 us, 517.2 to 517.3 mV at 3 us). The slow part of the tail therefore
follows C2 through R2 and hardly depends on the pump's gain, and the sequencer's pump code is
not the lever for it.

The bench keeps 5 us. After attempts 1 and 2 the row lock stood unmet at slow in the
pending list. Attempt 3 met it at 0.235 ppm, inside the 0.5 ppm aim, with release_margin_ns
2.724 on the release chosen at 104.89 ns (run build/s22/loopa_slow, 782 CPU-seconds of
ngspice), and the row left the pending list. Run A now releases on the first of eight falling
reference edges from 100 ns whose next divider edge, on the first pass's edges under force,
lies at least 0.7 ns behind the reference edge that opens its cycle (design review U4, U12),
and fails when the edge released on is under 0.7 ns or leads. The loop model's bandwidth rows will show the
bandwidth at each corner.
