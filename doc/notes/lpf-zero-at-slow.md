# Loop filter: the zero at slow left the step's tail in run A's window

**Failure.** With C2 at 150 pF (four plates of 37.5 pF), run A at slow read freq_err_ppm 1.32
after the pump's rebuild (loop-run-a-settling.md), against 1 ppm, where the same row had read
0.30 before. Its phase still fell about 1.2 ps a microsecond from 5 to 7 us, while at tt and
fast it was flat within 0.4 ps (design review U3).

**Cause.** The filter's zero sits lowest at slow. R2 and C2 both come out high at the wcs
corners of rppd and cap_cmim, so R2 C2 is 6.70 kOhm x 164.5 pF = 1.10 us there, 23 % above
tt (5.98 kOhm x 148.9 pF = 0.89 us). The step's slow part returns through R2 C2, and at slow
too much of it was still left in the window that opens 5 us after the release.

A sampled linear loop of the built values at slow shows the size of that tail. Each reference
cycle puts an impulse of Icp times the divider-minus-reference error into vctrl, 4 ns after
the reference edge, and the filter's nodes (vctrl, vc2, vc3, with their full capacitance and
conductance matrices) are advanced exactly between impulses by a matrix exponential, with the
oscillator integrating Kvco times vc3. The loop starts at the release on the falling reference
edge at 104.888 ns with the divider 1 ns late, and is read as run A reads it, from the
oscillator's phase at the reference edges at 5.101 and 7.101 us. The built values at slow
were measured on the netlists of run build/runa/slow1 and are listed below.

| quantity | value | source |
|---|---|---|
| Icp | 156.0 uA (down source 157.9 uA) | DC sweep of the pump, code 13, at the lock voltage |
| C1 | 6.15 pF | vctrl node at 1 MHz (C1 and the pump's output) |
| C2 | 123.6 pF (three plates), 164.5 pF (four) | vc2 node at 1 MHz, force path off |
| C3 | 1.00 pF | vc3 node at 1 MHz (C3, wire and the varactors' input at 0.515 V) |
| R2, R3 | 6.70 kOhm, 8.95 kOhm | the same admittance runs |
| Kvco, lock voltage | 109.9 MHz/V, 0.5153 V | run A's counts, band 26 |
| N | 25.18908 | 25 + 3172232 / 2^24 |

The linear loop gives the figures in the next table over the loop gain's window of x0.8 to
x1.3 (Icp scaled). The tail is the signed frequency error of the step's remainder in the
window, from the two edges and from a line fitted to the phase at every reference edge of the
window. Bandwidth is the -3 dB frequency of the sampled loop's closed-loop response.

| C2 | gain | tail, two edges | tail, line fit | crossover | phase margin | bandwidth |
|---|---|---|---|---|---|---|
| 150 pF | x0.8 | -0.435 ppm | -0.381 ppm | 0.550 MHz | 64.5 deg | 0.818 MHz |
| 150 pF | x1.0 | -0.528 ppm | -0.482 ppm | 0.675 MHz | 64.6 deg | 1.032 MHz |
| 150 pF | x1.3 | -0.498 ppm | -0.462 ppm | 0.861 MHz | 63.3 deg | 1.376 MHz |
| 112 pF | x0.8 | +0.065 ppm | +0.049 ppm | 0.556 MHz | 60.3 deg | 0.850 MHz |
| 112 pF | x1.0 | -0.023 ppm | -0.018 ppm | 0.678 MHz | 61.0 deg | 1.060 MHz |
| 112 pF | x1.3 | -0.070 ppm | -0.060 ppm | 0.859 MHz | 60.5 deg | 1.396 MHz |

At 150 pF about 0.5 ppm of the 1 ns step is still in the window at slow, which is half of the
row's limit. At 112 pF at most 0.07 ppm is left, for 3 to 4 degrees of phase margin.

**Fix.** C2 is three plates of 37.5 pF (112 pF at tt). The zero moves up by a third, and the
loop keeps at least 60 degrees of phase margin at slow over the gain window, with the
bandwidth between 0.85 and 1.40 MHz.

Run A at slow with this filter, the bleed steered into dum while forcing and force_enb driven
by an sg13g2_inv_4 (design review U1, U2) read freq_err_ppm 0.504 (run build/runa/slow1), and
a line fitted over the window read -0.43 ppm, against the linear loop's -0.02 ppm. The step's
tail is therefore no longer what run A reads at slow. The rest is the settled phase's wander
(loop-run-a-slow-wander.md).
