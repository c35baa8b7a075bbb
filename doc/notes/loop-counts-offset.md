# Loop benches: the oscillator counts read 830 ppm above the whole loop

**Failure.** At tt in band 19 the oscillator of the whole transistor loop ran about 830 ppm
(2.6 MHz) below the curve fitted to the loop benches' oscillator counts at the same vc3, with
the same slope, and run A's lock voltage came out about 25 mV below the whole loop's. Run B's
pass 1 deck under force, read over 25 to 40 ns, put the oscillator 836 ppm below the curve at
its own vc3 (deck build/countoff/l0_loop).

**Cause.** The count deck and run B's deck differ in two ways that move the frequency in
opposite directions.

1. Time step. The counts were stepped at 2.941 ps, 108 steps a cycle at the target, and run B
   at 6.352 ps, 50 steps a cycle. The trapezoidal rule turns an oscillation at f into one at
   atan(pi f h) / (pi h), which reads low by (2 pi f h)^2 / 12. That is 70, 282 and 1313 ppm at
   1.47, 2.941 and 6.352 ps. The count deck read 208 ppm higher at 1.47 ps and 1015 ppm lower
   at 6.352 ps than at 2.941 ps (211 and 1031 ppm predicted), and the whole loop 1011 ppm lower.
2. The control node. The count deck holds vctrl with an ideal source. In the loop the
   varactors sit on vc3 behind R3 (8 kOhm), where C3 (0.2 pF, about 126 Ohm at 6.3 GHz) is all
   that holds the node at twice the oscillator's frequency. The slices' even-order charge
   leaves 11.3 mV at 2f0 on vc3 (22.7 mV peak to peak), which raised the frequency by 204 ppm
   in the count deck and 211 ppm in the loop, as 6 mV more on vctrl would. The oscillator's
   start-up also lifts vc3 above the source by about 6 mV. The lift relaxes through R3 with a
   time constant of about 8 ns (5.8 mV at 6 ns, 2 mV at 13 ns, below 1 mV after 20 ns).

Everything else the loop adds moved the frequency by 1 ppm. This covers the bias block's tails,
cell 1 wired straight to the tank and biased from the bias block, cell 2, the level shifter and
the rest of the divider on their own supply pins, and the pump. The 150 ppm earlier put on the
divider, from a run with the divider replaced by an empty subcircuit, is cell 1's input load,
which the count deck carries as well. The count deck without cell 1 reads 166 ppm higher.

Note that a frequency read at 50 steps a cycle is about 0.13 % below the converged one, so the
counts and the loop must share one step for the counts to predict the loop.

The bisection runs are listed in the table below. Every run is at tt in band 19 with the source
at 0.6 V, 40 ns long, and read from the rising zero crossings of outp - outn over 25 to 40 ns.
Each difference is taken against c0 read over the same window and moved along the count curve's
slope (105.7 MHz/V, 33.6 ppm/mV) to the run's own mean vc3. The decks are in build/countoff/.

| deck | change | step (ps) | vc3 (V) | frequency (GHz) | against c0 (ppm) |
|---|---|---|---|---|---|
| c0_count | the bench's count deck, vctrl ideal | 2.941 | 0.60000 | 3.1474702 | 0 |
| c7_count_step1p47 | c0 at half the step | 1.4705 | 0.60000 | 3.1481251 | +208 |
| c1_count_step6p35 | c0 at run B's step | 6.352 | 0.60000 | 3.1442752 | -1015 |
| c2_count_lpf | c0 with the oscillator on vc3 of the loop filter | 2.941 | 0.60026 | 3.1481383 | +204 |
| c3_count_lpf_step6p35 | both changes | 6.352 | 0.60027 | 3.1449474 | -811 |
| c6_count_nocell1 | c0 without cell 1 | 2.941 | 0.60000 | 3.1479924 | +166 |
| l2_loop_step2p94_vc3ideal | run B's pass 1 deck at c0's step, vc3 held at 0.6 V | 2.941 | 0.60000 | 3.1474726 | +1 |
| l1_loop_step2p94 | run B's pass 1 deck at c0's step | 2.941 | 0.59316 | 3.1474144 | +212 |
| l0_loop | run B's pass 1 deck as run | 6.352 | 0.59311 | 3.1442303 | -798 |

Against the bench's own curve, read over 6 to 7.5 ns, l0 reads -836 ppm. The 38 ppm between the
two figures is the count window.

**Fix.** The counts take run B's step, one fiftieth of a cycle at the target, and drive the
oscillator through the loop filter. Each count's level is vc3's mean over the count window
rather than the source's level. Counts made in this way at 0.35, 0.6 and 0.85 V with the
bench's 6 ns start and 1.5 ns window (decks c4, c3 and c5) put the loop's l0 reading 7 ppm
below their curve, whose slope is 105.1 MHz/V. Taking the source's level in place of vc3's
mean leaves 193 ppm, from the start-up lift of vc3. A count transient costs 12.0 s of CPU
against 21.4 s (decks k1_cost_proposed and k0_cost_bench, 7.5 ns each).

At run B's step the ideal switch that joins cell 1 to the tank failed the time step at slow in
band 28. It was replaced by a conductance ramped to 1 S over the same 50 ps, which read the same
frequency at tt in band 19 within 0.01 ppm (decks in build/lead/dbg28).

With these counts the loop benches at tt (`signoff sim signoff/epicycle.toml loop_b --corner
tt` and `loop_a`, runs build/lead/loop_b-tt and loop_a-tt) chose band 19, a lock voltage of
0.635 V, pump code 14 and force code 34, against 0.610 V, 13 and 31 before. Run B's vc2 settled
1.0 mV below the predicted lock voltage over its last measured cycle, and its first cycle was
0.062 ns off the predicted phase. Run A read 0.49 ppm.

At slow and fast (runs build/lead/loop_b-slow and loop_b-fast) run B's first cycle was 0.061
ns off at both, and vc2 over the last measured cycle sat +1.0 and -5.8 mV from the predicted
lock voltage. Ten cycles after the release vc2 still carries the release's kick and the
force DAC's 10 mV step, so this figure bounds the prediction rather than measuring it.

Run A's oscillator is a d_osc with no step of its own, so it runs exactly on the fitted curve.
That curve now holds the trapezoidal rule's 0.13 % at run B's step, so run A locks about 40 mV
higher on it than the converged oscillator would. Run A's figures are taken against its own
oscillator, which the counts describe exactly, so none of them moves with this offset. The
oscillator bench's range rows keep their own step and are not affected.
