.. =============================================================================
.. design_review.rst: Epicycle-Tx review findings and their tests
.. =============================================================================

=============================
Epicycle-Tx design review
=============================

1. Review rounds
================

The plan was reviewed four times by reviewers who had no part in it. The first round read
the requirements and the plan before any circuit existed and worked each case by hand. The
second round read the first landed netlists and benches, ran short decks at the corners and
two crossings, measured each block's simulation cost, and then tried to break the revised
verification plan by hand calculation. The third round read the landing that first met the
lock rows and mutated a copy of its code and decks. The fourth round ran a clean-clone CI,
read run A's waveforms against a sampled linear loop of the built values, ran short decks on
copies of the pump, PFD, filter and bias netlists, and then gave its revision to one more
reviewer working by hand. Each finding below was checked before the plan was
changed, and no limit was eased.

Severity is *high* where the failing case breaks a binding row or the loop's lock, *medium*
where it hides a failure from a bench or costs margin, and *low* where it costs run time or
clarity only.

2. Findings of the first round
==============================

The table gives each finding of the review of the plan with its fix and the test or run that
covers it. A test that is not built yet names the part that will carry it, and its row or
fault stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - Bands of 1.3 % against a span of 48 MHz overlap by 0.15 of a band at tt, and at
       60 MHz/V they leave holes of 4.6 MHz.
     - high
     - 32 bands of about 0.65 %, a span of at least 2 steps at tt and 1.7 at every corner,
       a secant Kvco near 100 MHz/V, replicated bank units.
     - vco bench, rows range_low, range_high and band_overlap at nine points; the planted
       20 % narrower varactor did not fail band_overlap on the first bench (listed miss).
   * - R2
     - A binary search at 0.6 V ends on the bracketing band, the fvco/4 tap runs slow when
       M[1:0] is not 00, and the out-of-range flag misjudges targets near the ends.
     - high
     - MASH in reset and M = 24 while counting, a nearest-band decision, windows of at least
       64 reference cycles, out of range judged at 0.35 V and 0.85 V, release at the
       predicted lock voltage.
     - logic bench: the cold start's band against the nearest band at 0.6 V in five cases
       (row logic_selfcheck); the planted search without the nearest-band step (fault
       search_no_nearest) fails it; the loop bench makes the same decision on the transistor
       oscillator's counts before run A.
   * - R3
     - Icp x R2 of a plain beta multiplier moves by x0.68 to x1.53 over temperature, and a
       coarse 4-bit code adds 14.5 %.
     - high
     - Pump reference from Vbe plus PTAT dVbe over an rppd of R2's kind, a 6-bit code of
       12.5 uA steps, bleed from the same DAC at a quarter of Icp.
     - pumpdc bench, Icp x R2 a code step at three temperatures of every corner (project row
       icp_r2_tracking); the planted pump fed from the multiplier fails that row in CI. That
       patch also moves the vforce DAC, so a second one (fault pump_beta_multiplier) feeds
       only the pump from a MOS beta multiplier of its own and fails bandwidth_max at slow
       (1.756 MHz on a copy of 9d363eb, doc/notes/fault-pump-beta-multiplier.md).
   * - R4
     - clk_div lasts M VCO periods (5.44 ns locked, 4.86 ns open loop at 3.5 GHz), while an
       8 ns constraint would pass accumulators that miss setup.
     - high
     - clk_div constrained at 5.0 ns, MASH held in reset while the loop is open, an output
       delay on M[5:0] from the divider's read window.
     - the logic's flow and its gate-level simulation (not built yet); MASH pipelined for it.
   * - R5
     - A "modulus - 16" code makes cell 5 divide 32 and 33 as 48 and 49, and a bypassed
       cell 5 free-runs.
     - high
     - Plain binary M[5:0] from one encoder shared by RTL, benches and the NumPy reference,
       cell 5 held while bypassed.
     - divider bench (moduli 17 to 33 and the transitions at nine points); the planted
       "modulus - 16" encoder must fail the divider's transition row in CI.
   * - R6
     - clk_div taken from cell 3 or 4 updates M just before cells 1 and 2 read it, so late
       bits apply a cycle late.
     - high
     - fdiv and clk_div from cell 1's mod out, M registered there.
     - divider bench with M from the logic on clk_div; the planted clk_div from cell 3 must
       fail the divider's transition row in CI; the 4096-long MASH sequence is
       ``make divider-mash``.
   * - R7
     - A 1.2 V pump at the slow corner has 0.24 V left at vctrl 0.9 V, so its current drops
       to about 64 %.
     - high
     - vctrl window 0.35 to 0.85 V, Kvco sized for it.
     - pumpdc bench, Iup and Idn within 10 % over the window at three temperatures (project
       row); pump bench locks at 0.35, 0.6 and 0.85 V.
   * - R8
     - Calibrating on the secant while the loop runs on the local slope gives a loop gain
       of x0.59 where the local Kvco is 60 MHz/V.
     - high
     - Kvco as the local slope at the predicted lock voltage from counts at 0.35, 0.6 and
       0.85 V, staggered varactor slices.
     - loop bench (its calibration arithmetic on transistor counts); model bench, bandwidth
       and phase margin over channels locking at 0.36, about 0.6 and 0.84 V at every corner.
       The planted 0.2 V bias shift, run once outside CI on a copy of 47ed0e6, moved
       bandwidth_max by 4 % at tt and bandwidth_min by 3 % at fast and failed no row, since
       the staggered slices keep the window's slope; at slow the bench stopped at its
       oscillator settling guard (doc/notes/fault-varactor-bias-shift.md), a listed miss.
   * - R9
     - ECL-style latches hold 2 Vbe across the off device, 1.70 V at tt and 1.86 V at fast.
     - high
     - Latches driven straight from the collectors, one follower for the clock only,
       sg13_hv_nmos tails.
     - divider bench, rows npn_vce_divider and npn_veb_divider at nine points; the planted
       follower stack is not written yet (listed).
   * - R10
     - A frequency error taken from divider minus reference reads zero whatever the divider
       counts.
     - high
     - Count VCO cycles from the VCO's own zero crossings against the commanded moduli.
     - run B's count_errors (row lock_count); run A's phase-based frequency error; the
       planted fault divider_extra_count (a divider that counts one extra or one fewer for
       M mod 4 of 1 or 2) on divider_transitions in CI.
   * - R11
     - A step comparison on raw vctrl is swamped by the model's table error and by MASH
       steps, and a step that shrinks the offset lets the PFD change sides.
     - medium
     - Compare the MASH-removed phase error, each from its own pre-step mean, on the same
       MASH sequence, with a step that widens the offset.
     - model_agreement (loop_a, every corner); the unit tests of step_error_pct read 28 and
       29 % for a 30 % pump error on the model against itself. Against run A, once outside
       CI, 30 % less current read 23.9 to 26.8 % and 30 % more read 19.1, 19.9 and 25.1 % at
       tt, slow and fast: a listed miss at tt and slow (pending).
   * - R12
     - 4 mA into the tank swings past the 1.4 V Vce window, reverse Veb reaches 0.85 V, and
       with tails off the collectors sit at 3.465 V over grounded emitters.
     - high
     - Tail about 2.5 mA with amplitude regulation, base tap 0.6 to 0.7, off-state bias from
       vdd33.
     - vco bench rows npn_vce_vco and npn_veb_vco; powerup rows npn_vce_powerup and
       npn_veb_powerup at nine points. The amplitude loop is not built yet.
   * - R13
     - The tank's level saturates cell 1's clock pair when driven directly.
     - high
     - MIM coupling with bias from a replica of the cell's input level.
     - vco and divider benches drive cell 1 through that network; the planted direct
       connection is not written yet (listed).
   * - R14
     - Phase margin is 53 to 55 degrees once R3-C3 and 4 ns of loop delay count.
     - high
     - C1 5 pF, R2 6 kOhm, C2 150 pF, R3 8 kOhm, C3 1.2 pF with the varactors, Icp 190 uA.
       Since the pump's transfer switches, R2 and R3 are 2.4 and 2.75 kOhm with their
       switches, conducting 43 % of the cycle at tt, and C2 is 112 pF.
     - model bench, phase_margin over seven cold starts at every corner.
   * - R15
     - vctrl forced through a switch leaves C2 settling for 3.4 us, and "within 1 ppm" has no
       definition under the MASH.
     - medium
     - A force buffer of at most 100 Ohm on vctrl and C2's top plate, release at the
       predicted lock voltage, lock time on the MASH-removed error averaged over 1 us.
     - pumpdc bench, the force path's output resistance and settling onto C2; presets of
       run A and run B go through it. The 1 us average needed the pump's transfer switches:
       without them the pulses' charge moment folded the MASH's swing into the band and the
       averaged error wandered by up to 1.2 ppm (model bench, lock_time;
       doc/notes/model-lock-time-excursions.md).
   * - R16
     - Breakdown rows taken from one channel of the loop may never see the highest band, and
       the buffer rows never met 3.135 V at -40 C.
     - medium
     - Breakdown rows on the vco bench (every band) and the divider bench, with temperatures.
     - rows npn_vce_vco, npn_veb_vco, npn_vce_divider, npn_veb_divider; buffer rows at nine
       points.
   * - R17
     - The mod path back into cell 2 crosses two level shifters (0.35 to 0.55 ns) against
       cell 2's 0.57 ns input period.
     - high
     - Differential program inputs and a 0.3 ns budget on that path. The whole loop from
       cell 2's output through cell 3 back to cell 2 still moved by 450 ps over the corners
       and left 20 ps at ff, -40 C; cell 3's clock is now retimed by a CML latch on cell 2's
       clock, one oscillator period later at every corner.
     - divider bench (mod_delay_ps, mod_setup_ps, mod_hold_ps); lvlshift configuration, row
       lvlshift_mod_delay on the schematic until drawn; project rows divider_mod_setup and
       divider_mod_hold at nine points.
   * - R18
     - Trap at 50 steps a cycle reads an LC oscillator 0.13 % low, and a whole loop at 200
       steps a cycle exceeds CI's time.
     - low
     - Range at 100 steps a cycle (0.03 %), the loop by the two runs.
     - vco bench; CI run time recorded in the README.

3. Cases of the second round on the plan
========================================

The table gives the six cases found by reading the plan again against the first logic and
netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - case
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - 1
     - N_int and the word written apart can be misaligned across r = 25.
     - high
     - mash211 carries N_int through the word's pipeline; one 25-bit channel value handed to
       clk_div in one handshake.
     - logic bench, mash_bit_exact with the planted ``nint_one_early`` fault in CI; the
       register handshake waits for regs (pending).
   * - 2
     - clk_div is a pulse of about one VCO period, while the flow times a 5 ns clock.
     - medium
     - fdiv's high time measured by the divider bench and given to the flow as a minimum
       pulse width.
     - divider bench (fdiv_high_ns); the flow is not built yet (pending).
   * - 3
     - A channel write while locked keeps the old band and pump code.
     - medium
     - Predict the lock voltage from the stored counts; inside the window update the pump
       code, outside rerun search and calibration.
     - seq, pump_cal and the model (pending).
   * - 4
     - A reused 0.6 V count of 64 cycles is too coarse for the 10 % Kvco budget.
     - medium
     - Count 0.6 V again for 2.2 us in the chosen band.
     - band_search, pump_cal and the model (pending).
   * - 5
     - The extracted divider is never required at 3.5 GHz.
     - high
     - Drawn cells get their layout keys, so the divider bench runs on them extracted.
     - divider bench on the extracted cells (the layout is not drawn yet: pending).
   * - 6
     - No bench sees power-up or disable, where the npn stress is largest.
     - high
     - A powerup bench with supplies from 0, enable and disable.
     - rows npn_vce_powerup and npn_veb_powerup at nine points.

4. Findings of the second round on the landed design
====================================================

The table gives the findings against the first landed design and its verification plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - L1
     - The whole transistor loop costs 40 to 79 minutes a simulated microsecond, so its
       settling cannot run at every corner in CI and the loop rows never ran.
     - high
     - Run A (settling, oscillator and divider behavioural and fitted at the corner) and
       run B (ten reference cycles on transistors, started in lock); the whole loop's own
       settling is ``make loop-full``.
     - loop bench, rows lock_tt, lock, lock_count, lock_correction and power.
   * - L2
     - The oscillator bench took about an hour a point, so its rows ran at none of their
       nine points.
     - high
     - Every band at 0.35 and 0.85 V in one transient at 100 steps a cycle; the 25 mV sweep
       is ``make tuning``.
     - vco bench rows at nine points.
   * - L3
     - The divider bench took 17 to 24 minutes a point, so its planted faults could not run.
     - medium
     - A shorter divider bench, the long MASH sequence as a make target, and the faults aimed
       at a short transition bench.
     - divider and divtrans benches; the R5 and R6 faults in CI.
   * - L4
     - The frequency window opened 0.3 us after release, where 1 mV of preset error left
       2.6 ppm.
     - high
     - At least 4 us of settling before the 2 us window.
     - run A, rows lock_tt and lock.
   * - L5
     - Whole cycles against the commanded moduli leave the MASH residue (290 ppm rms).
     - high
     - The oscillator's fractional phase at two reference edges against 250 x (N_int + x).
     - unit tests on synthetic edges (exact, 2 ppm off, truncated).
   * - L6
     - Run B cannot start in lock, because the CML latches resolve at random.
     - medium
     - Two passes, then checks on the first cycle's offset and on the span of the ten cycles.
     - run B's own checks.
   * - L7
     - A correction ratio taken against the same pump's measured current cannot see a 2:1
       mirror.
     - medium
     - Divide by (code + 1) x iref / 4 with iref measured at the bias output.
     - row lock_correction and its unit tests (a sign flip and a factor of 2 fail).
   * - L8
     - A symmetric buffer bench without mismatch reads a duty error of 0.002 % at most and
       can never fail.
     - medium
     - 20 mismatch samples.
     - row buffer_duty_mismatch.
   * - L9
     - The spur bench loaded the filter with 1 pF, while the oscillator's input is 0.43 pF at
       0.85 V, so the spur there is about 6 dB worse.
     - high
     - The filter loaded by the oscillator's own tuning network at each lock voltage.
     - pump bench, rows ref_spur and ref_spur_mismatch.
   * - L10
     - No schematic carried estimated wire loads.
     - medium
     - A capacitor to vss on every internal net, 2 fF plus 0.2 fF/um, 5 to 10 fF on clock and
       inter-block nets.
     - every block bench rerun with them (notes in ``doc/notes``).
   * - L11
     - Ideal switches joined the oscillator to cell 1 and preset the filter from an ideal
       source.
     - high
     - Cell 1 wired directly with its own supply ramp; presets through the pump's force path
       driven by the bias block's vforce DAC.
     - vco, powerup and loop benches.
   * - L12
     - Bench stimuli came from 0 Ohm, with the divider driven at a level the oscillator never
       gives.
     - medium
     - The divider driven through the oscillator's coupling network at its lowest amplitude,
       the reference through 50 Ohm with 100 ps edges.
     - divider rows, run A and run B.
   * - L13
     - No locked row saw power-up or disable.
     - high
     - Rows npn_vce_powerup and npn_veb_powerup at every corner and temperature.
     - powerup bench.
   * - L14
     - The plan's bench columns added up to about 650 CPU-minutes.
     - low
     - The pump bench holds only the spur, the DC sweeps move to pumpdc, CI stays under
       60 minutes on 8 cores.
     - CI run time in the README.
   * - L15
     - A static oscillator in the model and in run A would hide a slow varactor bias path.
     - medium
     - The tuning path's transfer from an .ac at the corner; run A loads vc3 with the real
       tuning network.
     - model bench: the tuning path's equivalent pole is measured at the corner (1.18 to 1.41
       ns) and carried in the model's rows; run A.
   * - L16
     - The reviewed copy of the requirements left out the paragraphs on CI, the review table,
       style and scope.
     - low
     - The reviews now read the whole text.
     - none needed.
   * - L17
     - Rows with temperatures listed only -40 and 125 C, so no oscillator, divider, buffer or
       power-up row was ever judged at 27 C.
     - medium
     - Every such row lists -40, 27 and 125 C.
     - those rows, at nine points.

5. Findings of the third round on the lock landing
==================================================

The third round read every netlist, bench and unit test of the landing that first met the
lock rows, ran short decks on a copy, and mutated a copy of the code to see which tests can
fail. Its CI run took 75 minutes against 60. The table gives each finding with its fix and
the test or run that covers it. Findings whose fix lies in the pump, the PFD or the counts
name rows that are not built yet, and those parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - T1
     - CI took 75 minutes: the loop bench waited 17 minutes behind the block points, then ran
       run A and run B one after the other, and divider_coverage reran three divider points.
     - medium
     - The loop's rows stand first, run B is its own bench (loop_b) started from the
       calibration's predicted lock state beside run A (loop_a), divider_coverage runs at
       the nine points of divider_moduli.
     - CI's wall time and CPU total printed by ``.ci/run``, recorded in the README (57
       minutes and 399 CPU-minutes in the last rehearsal, against the 60-minute aim).
   * - T2
     - correction_ratio read 0.84 for an exact pump: 1.1 pF of the pump on vctrl was left
       out, the force release 17.5 ns before the first cycle drifted the cycle charges, and
       spans of 0.5 ns gave +-0.15.
     - high
     - The vctrl and vc2 nodes' whole capacitance by .ac at the lock voltage, force opened
       five reference cycles ahead, a span of at least 1 ns, a fit with a drift term and a
       bound on its residual.
     - lock_correction; unit test of a linear drift that reads 1.00 +- 0.01.
   * - T3
     - The spur bench took Kvco from a table and its lock phase from a constant, and vc2's
       drift over the window was not judged.
     - medium
     - Kvco counted at the corner in the calibrated band, the preset phase balanced from two
       first runs, a bench failure when vc2 drifts over 1 mV, in the bench spur; at 11 to
       12 CPU-minutes a point it does not fit the spur rows' 23 points yet, so those rows
       keep the typed-in bench (pending).
     - ``make spur``, whose bench fails on a planted half bleed; ref_spur and
       ref_spur_mismatch.
   * - T4
     - The force buffer's forced levels are off by up to 31 mV at the window's ends, and its
       output resistance is 92 to 144 Ohm.
     - high
     - An input stage that works over 0.35 to 0.85 V, up to 3 mA while forcing. Built: a
       complementary folded-cascode input and a PMOS common-source output against a 1.6 to
       2.2 mA sink that is on only while forcing, Miller compensated.
     - pumpdc project rows force_level_err (1.03, 0.78 and 1.32 mV at tt, slow and fast),
       force_rout_vctrl and force_rout_vc2 (at most 0.16 and 18.2 Ohm), all in the CI rehearsal
       of 412fea6.
   * - T5
     - The pump current reaches 1 % of its final value only 1.7 us after a code step.
     - medium
     - Off bits' gate lines held at the reference's level, or the line buffered. Built: the
       reference diode's loop closes through a replica follower, a follower four times its
       size drives the gate line, and the bleed is copied from the up source's diode.
     - pumpstep project row icp_settle (82.6, 113.0 and 64.9 ns at tt, slow and fast, the
       up, down and bleed currents held on, CI rehearsal of 412fea6).
   * - T6
     - The PFD has no reset input, so a release at the free-running phase can pair the wrong
       edges.
     - high
     - ``rst`` on the PFD, held while forcing; the logic walks and places the divider's
       phase before release. Built: the reset request is an a21oi of both outputs and
       ``rst``; run A, run B and the pump bench hold it with the force path and the bleed
       off, and release all three on the reference's falling edge.
     - Run B's check that the divider edge before the release comes before it and that the
       edges alternate from there (unit tests of the reference plan); lock, lock_count and
       lock_correction; logic bench release cases and the model bench's cold starts.
   * - T7
     - The power-up rows never see the oscillator start during the enable.
     - medium
     - The rise run ends with the oscillator's tail settled (the disable 2 us after the
       enable), and the overshoot of the bias block's oscillator current and of the
       oscillator's tail current after the enable is bounded at 2 %.
     - project row tail_overshoot_powerup at nine points; npn_vce_powerup.
   * - T8
     - R10's planted extra count changed run A's behavioural divider, which no transistor
       row reads.
     - medium
     - The extra count planted in the transistor divider.
     - [[fault]] divider_extra_count (M[0] and M[1] swapped into the level shifter, so
       17 counts 18 and 33 counts 34) on divider_transitions at three corners; once against
       lock_count at tt outside CI, where run B read count_errors 3 and then stopped at its
       first-cycle check (0.672 ns off).
   * - T9
     - Four unit tests could not fail: equal hold terms in capture_window's test, no test of
       mod_window, and a removable off-grid guard and worst-of-three.
     - medium
     - Unequal margins in both orders, a synthetic mod_window record, an off-grid cycle, a
       worst that a best-picker fails.
     - Unit tests of capture_window with unequal holds in both orders, of mod_window on a
       synthetic record, of an off-grid fdiv edge, and of the pump bench's worst lock
       voltage; each failed on a broken copy of its measurement.
   * - T10
     - Run B's M[5:0] came from a bridge with one 0.5 ns delay and no source impedance, and the
       divider-delay deck's clock from behavioural sources, neither listed.
     - medium
     - Run B's M[5:0] through the kit flip-flop's clock-to-output and output resistance at
       the corner and 8 fF of wire. The divider-delay deck still drives cell 1 from
       behavioural sources and stands in the pending list.
     - run B's check of M before each divider edge; pending item bench_loop_counts.
   * - T11
     - The buffer rows ran band 16, outside the output range at slow and fast, and the
       oscillator bench read each band from one cycle.
     - medium
     - The buffer bench searches at each point and sample for the band nearest 3.125 GHz at
       vctrl 0.6 V and checks the search from its log. The oscillator bench reads each level
       over its last three whole cycles at 50 steps a cycle, and fails when their
       cycle-by-cycle frequencies spread over 1 MHz or the read begins before the level's
       switch gate passes mid-rail.
     - buffer_swing, buffer_duty, range rows and band_overlap.
   * - T12
     - A release on a reference edge lets the PFD's reference flip-flop miss that edge.
     - high
     - Force and ``rst`` released on clk_ref's falling edge, the MASH's reset through a
       synchronizer.
     - logic bench: four release cases, each failing when the first up pulse after the
       release is not 1 to 3.5 ns long (row logic_selfcheck).
   * - T13
     - A phase walk with N_int + 1 stalls near x = 1.
     - high
     - Walk earlier with N_int - 1, then place with N_int + 2 cycles counted from x.
     - logic bench release cases and the model bench's cold starts at ratios 24.99 and 25.01
       from both halves of the reference period (rows logic_selfcheck, lock_time).
   * - T14
     - step_error_pct as a share of run A's peak phase cannot fail a pump 30 % off.
     - high
     - The four-cycle change of the MASH-removed phase, from run A's release.
     - model_agreement (loop_a, every corner) and its unit tests on synthetic responses.
   * - T15
     - Run B's force buffer holds vctrl 10 to 20 mV under vforce, and a release 150 ns ahead
       would cost 15 to 20 minutes a corner.
     - medium
     - Release five reference cycles ahead, with the fit's drift term.
     - lock_correction and run B's own checks.
   * - T16
     - With the model, logic, flow and run B's second count the CPU total would reach about
       390 minutes.
     - medium
     - Every bench made cheaper where it judges no less: run A with KLU and its counts
       beside the delay deck, the pump's window of eight periods, the buffer's record
       kept from its search run, a shorter power-up fall run, divtrans at a 20th of a
       cycle. Run B and the oscillator bench refused KLU and stay over their columns.
     - CPU table printed by ``.ci/run`` and kept in the README (533, 399 and 441
       CPU-minutes over the last three rehearsals, the last after the pump rebuild).
   * - T17
     - The pump's charge per unit of pulse width is 0.88 of its design current when every
       pulse widens together.
     - high
     - A dummy buffer that holds dum near vctrl for any average pulse width. Built: a slow
       complementary amplifier integrates dum - vctrl and trims a 25 uA source into dum.
     - pumpstep project row icp_gain_sustained; the model takes the settled gain against the
       measured current (gain_pulsed) and the dip of its first cycles, measured at the
       corner from the same deck, after every release (note model-agreement-first-cycles);
       model_agreement.
   * - T18
     - The oscillator in the whole loop runs about 830 ppm below the count deck's curve.
     - high
     - The counts taken through the force path with the bias block's tails and cell 1 wired
       as in the loop, the cause found and noted. The cause is the count deck's finer time
       step (108 against 50 steps a cycle, about -1000 ppm) less the 2f0 ripple on vc3
       behind the loop filter (about +200 ppm); the rest of the loop moves it 1 ppm. The
       counts now run at run B's step through the loop filter, each level read as vc3's
       mean; the force path and the bias block's tails stay ideal in the count deck
       (pending item bench_loop_counts).
     - Note loop-counts-offset; run B prints its settled vc2 against the predicted lock
       voltage (vc2_from_vlock_mv, -1.0, +1.0 and -5.8 mV at tt, slow and fast) and its
       first cycle's phase error (0.06 ns at each), CI rehearsal of 412fea6. Run A's lock
       at slow then read 1.32 ppm (pending, loop-run-a-settling).


6. Findings of the fourth round on the calibration blocks' landing
==================================================================

The fourth round read the landing of the rebuilt pump, the PFD's ``rst`` and the counts at
run B's step, with lock at slow in the pending list. The table gives each finding with its
fix and the test or run that covers it. U5, U9 and U11 change the calibration logic and the
loop model, which are not built yet; they stand in ``signoff/pending`` under the logic
bench and the model's rows.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - U1
     - The bleed was switched off while forcing and overshot to 68 uA at the release, which
       pulled about -0.97 pC out of the filter, a third of it after the 20 ns at which the
       model takes over run A's state.
     - high
     - The bleed is never off: while forcing it is steered into dum by a switch from nbl on
       bleed_enb, and the quarter copy into dum stays on (note pump-release-charge).
     - pumpstep project rows release_charge (at most 0.3 pC) and release_charge_late (at
       most 0.05 pC) at vforce 0.35, 0.6 and 0.85 V and -40, 27 and 125 C; [[fault]]
       release_kick, today's pump before the fix, fails release_charge_late;
       model_agreement.
   * - U2
     - force_enb came from one inv_1 driving about 1.6 pF of switch gates, so the NMOS
       switches opened 4 ns before the PMOS ones and the sink dragged fo down.
     - high
     - force_en through two inv_1 in series (fea, feo), and each switch type's gate line
       driven by its own inv_4;
       fo held at vforce by a transmission gate (note pump-release-switch-drivers).
     - The same rows and fault.
   * - U3
     - Lock at slow read 1.32 ppm: the filter's zero at slow (R2 C2 = 1.10 us) left about
       0.5 ppm of the step's tail in run A's window.
     - high
     - C2 is three plates of 37.5 pF (112 pF at tt); a sampled linear loop of the built
       values at slow leaves at most 0.07 ppm over gain x0.8 to x1.3, with at least 60
       degrees of phase margin (note lpf-zero-at-slow).
     - lock at every corner; phase_margin and bandwidth when the model lands (pending).
   * - U4
     - A divider edge within the PFD's reset path after ``rst`` falls sets down first, a
       pulse of the wrong sign, and nothing checked the release cycle.
     - high
     - Run A and run B print release_margin_ns, the first divider edge after the release
       less the reference edge that opens its cycle, and fail under 0.7 ns or when it leads.
     - Run A and run B (unit tests of both measurements, each failed on a broken copy); logic
       bench release cases, each failing under 0.7 ns.
   * - U5
     - The force buffer's enable transient leaves vctrl 1.2 mV low 1.2 us after the enable,
       so a count begun at the enable reads -558 ppm.
     - medium
     - The sequencer waits 1 us after force_en rises; it belongs to the control logic.
     - The sequence waits 1 us after force_en rises before its first count; logic bench and
       the model bench's cold starts.
   * - U6
     - The idle force buffer's sink leaked into the vforce string, which sagged 9.4 mV at
       slow and up to 113.6 mV at fast, 125 C; its comment said every branch was off.
     - medium
     - A footer in the sink's source, off while idle and driven through 60 kOhm; the sag is
       at most 1.1 mV at every corner and the comment is true (note pump-force-idle-sag).
     - force_level_err at three corners.
   * - U7
     - Run B found no operating point at fast with the 5 fF wire load on the PFD's ``rst``,
       so the load had been removed.
     - high
     - The load restored; the PFD's nodes start from a node set of its cleared state, found
       by a power-up deck of the PFD alone at the corner (note loop-runb-pfd-node-set).
     - lock_count and lock_correction at fast; pending item find_loopb_op_fragile removed.
   * - U8
     - The force switches were not charge-balanced (PMOS twice the NMOS width), an
       estimated 0.24 to 0.42 pC on C2 at 0.85 V.
     - high
     - PMOS switches 1.6 times the NMOS width, each type driven by its own line (note
       pump-release-switch-balance).
     - release_charge and release_charge_late.
   * - U9
     - At fast a channel locking at 0.35 V with gain x1.3 reads about 1.48 MHz of
       bandwidth, and the Kvco count's quantization can put the calibration there.
     - medium
     - The calibration's gain window x0.76 to x1.24 and a Kvco estimate inside its budget;
       it belongs to the control logic.
     - bandwidth_min and bandwidth_max at every corner (1.10 to 1.20 MHz at slow and fast in
       runs build/lead/model_slow and model_fast); the Kvco counts are read by a line fit
       over every prescaler sample.
   * - U10
     - The step's tail explained only half of run A's slow figure; the phase wandered about
       +-0.5 ps from 4 us on.
     - medium
     - Run A at slow measured again with U1 and U2 mended and fitted against the linear loop
       (note lpf-zero-at-slow); the wander's cause is in note loop-run-a-slow-wander.
     - lock at slow.
   * - U11
     - The cold-start sum was not updated for the 1 us wait: about 13.9 us against the
       10 us target.
     - low
     - The sum corrected with the logic's windows and counts; it belongs to the control
       logic.
     - The sum is corrected in the plan; lock_time (pending: the loop is released at 6.0 to
       8.8 us, the worst lock time is set by late excursions of the averaged error).
   * - U12
     - A fixed release cycle can fail the 0.7 ns check in a correct design, since the MASH
       runs while forcing and its residue spans -3.9 to +3.8 VCO periods.
     - medium
     - Run A takes the first of eight falling reference edges whose divider edge clears
       0.7 ns on its first pass's edges; run B chooses the release with its first measured
       edge, at 0.8 ns on pass 1's edges.
     - Run A and run B release_margin_ns (notes loop-runb-release-margin and
       loop-run-a-settling).

7. Findings of later work
=========================

The table gives faults found after the fourth round, each with its fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - W1
     - M had only a synchronous reset on clk_div, which stands still until the oscillator
       runs, so M was unknown after reset.
     - low
     - M is also reset asynchronously to 24.
     - logic_reset, with clk_div held still.
   * - W2
     - The prescaler counted down and rippled while the logic read a settled up-count, so no
       cold start locked.
     - high
     - A five-stage twisted ring, one output moving an edge, read modulo 10.
     - prescaler_count; lock_time at every corner.
