# Run A at slow: the settled loop's phase wanders by several picoseconds

**Failure.** Run A reads freq_err_ppm 2.84 at the slow corner (ss, 1.14 V, 3.135 V, 125 C)
in the CI rehearsal of 2026-12-20, against 1 ppm. The figure compares the oscillator's phase
at two single reference edges 2 us apart, so any slow wander of the phase between those two
edges counts in full: 2 ps of phase over 2 us is 1 ppm.

**What was measured.** The rehearsal's run A deck at slow was rerun alone to 9.2 us at a
0.5 ns largest step (run slowA, 1306 s of analysis). The oscillator's phase at every
reference edge, against 250 x (N_int + word / 2^24) per 2 us, was averaged over 0.25 us
blocks.

| quantity | tt (rehearsal) | slow (slowA) |
|---|---|---|
| spread of single edges about their block's trend | 0.29 to 0.40 ps rms | 0.35 to 0.79 ps rms |
| block means, 4.5 us to the end | 762.8 to 763.7 ps | 711.6 to 721.5 ps |
| 2 us windows starting 5.25 to 7.0 us | | -1.42 to +1.60 ppm |
| C2's voltage, 0.5 us means from 5 us on | | within +-0.05 mV |

C2 settles within 5 us at both corners, so the loop itself has settled. What remains at slow
is a wander of the phase by about 10 ps from peak to peak on a scale of 0.5 to 2 us, with its
power between 0.25 and 1.5 MHz, inside the loop's bandwidth. A frequency error of 1.6 ppm is
0.05 mV on C2 at 100 MHz/V, a charge of about 8 fC on its 150 pF, or 0.06 fC a reference cycle
against the 0.4 pC that the pump moves in each cycle. The wander therefore needs an error in
the cycle's net charge of about 1.5e-4 of the charge moved, varying slowly.

**Causes tested.**

1. The oscillator's tuning curve. A copy of the slowA deck with the fitted parabola replaced by
   its tangent at the lock voltage (run slowLin, 100.2 MHz/V) wandered the same way (block
   means 711.1 to 721.2 ps), so the curve's bend does not fold the ripple down.
2. The simulator's accuracy. The slowA deck at reltol 1e-4 with a 0.1 ns largest step (run
   slowB, 8.2 us, 3370 s of analysis, 2.9 times slowA's cost a microsecond) wandered by
   1.4 ps from peak to peak after 4 us (block means 729.0 to 730.4 ps, single edges 0.23 to
   0.42 ps rms about their trend), and its 2 us windows starting 4.5 to 6.0 us read -0.50 to
   +0.77 ppm. C2's 0.5 us means moved by 0.02 mV from 5 us on. At tt the same two settings
   (runs a and b, 3.5 us, 778 s and 1541 s) gave the same single-edge spread and block means
   that differ by 5.7 to 7.7 ps, the difference moving by 2 ps over 2.25 us. The wander is
   therefore the simulator's: at reltol 1e-3 a node of 0.69 V may stop its Newton iteration
   0.69 mV from its solution, and on C2's 150 pF that is 0.1 pC, far above the 0.06 fC a
   cycle that moves the phase.
3. The pump's pulses. In lock the divider lags the reference by 1.19 to 3.36 ns (mean 2.25
   ns), so the PFD's up pulses never vanish. Each pulse lifts vctrl by 40 to 60 mV on C1's
   5 pF, and vc3 by 4 to 14 mV. The pump's current through that swing could give a charge
   error that depends on the pulse width, which the MASH sets, but with the wander gone at
   reltol 1e-4 (item 2) any such error is below what the row can see.

**State.** The loop settles at slow, and the settled loop meets 1 ppm when the simulator is
accurate enough to show it (slowB). At reltol 2e-4 with the 0.5 ns step (run slow_r2, 6.3 us,
2048 s, 2.3 times slowA's cost a microsecond) the wander is gone as well: block means within
0.8 ps from 4.5 us on. What is left there is the preset's settling tail, so that the 2 us
window starting at 4.0 us reads -1.11 ppm and the block means fall by 2.3 ps from 4.0 to
5.0 us. Run A in CI still runs at reltol 1e-3, because reltol 2e-4 with the 5 us of settling
that the tail needs would put the loop bench near an hour a corner. The row lock stays open
at slow with the rehearsal's figure (2.84 ppm). The way to bring it inside its CPU column is a
preset that lands closer (the force buffer's output resistance and the pump's current while
forcing set most of C2's 9 mV error at release), so that 4 us of settling suffice at reltol
2e-4.

At tt, the rehearsal's run A deck rerun at reltol 3e-4 (run tt_rel3, stopped at 5.5 us) kept
its 0.25 us block means within 768.1 to 769.1 ps from 3.75 us on, where reltol 1e-3 (the
rehearsal from 23:02) moved between 760.8 and 764.3 ps, and it reached 5.4 us in about 1.6
times the rehearsal's time a microsecond. ngspice's own trtol of 1 in place of 7 (run
tt_trtol1, stopped at 4.4 us) was as steady and about 2 times slower. Reltol 3e-4 is
therefore the first setting to try at every corner.


**Fix.** Run A now runs at reltol 3e-4 (both passes). The rehearsal's decks of 2026-12-20 at
slow and at fast, rerun whole at that setting (runs rel3_slow and rel3_fast, 7.1 us), read
freq_err_ppm as below on 2 us windows, the bench's own window starting at 5.1 us:

| window start | 4.0 us | 4.5 us | 4.75 us | 5.0 us |
|---|---|---|---|---|
| slow, reltol 3e-4 | -1.60 | -0.69 | -0.27 | -0.21 |
| fast, reltol 3e-4 | +0.79 | +0.22 | +0.27 | -0.05 |
| fast, reltol 1e-3 (rehearsal) | +0.55 | -0.46 | -0.54 | -0.56 |

At slow what is left is the preset's tail, inside 0.3 ppm from 4.75 us. At fast single
windows still differ by up to 0.7 ppm, about the size of the oscillator's phase ripple at
single reference edges that the MASH leaves (0.3 to 0.8 ps rms above), which the row reads
as it stands. The cost is 1.46 to 1.53 times the transient iterations of reltol 1e-3 at
the same corner (554 000 against 380 000 at fast, 510 000 against 334 000 at slow), so run A
takes about 40 minutes a corner.

**Fourth review (U10).** With the release mended and C2 at 112 pF, run A at slow reads 0.235
ppm (run build/s22/loopa_slow), so the step's tail and the release kick were what the row read
at slow. The wander of about +-0.5 ps in steps of up to 0.9 ps that the review saw from 4 us
on was not rerun at a tighter reltol in this work: the copies made for it (reltol 1e-4 over a
short stretch) were lost with their machine before they were read. Whether those steps are
the simulator's charge error or a circuit's is therefore not shown, and the question stays
open as a pending finding (find_runa_wander_cause).

