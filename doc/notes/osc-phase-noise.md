# Oscillator phase noise from its impulse sensitivity

The oscillator's phase noise is estimated, not simulated: ngspice has no periodic noise
analysis and its devices are silent in transient. `benches/oscnoise.py` combines the impulse
sensitivity function (ISF) read from charge kicks in one transient with the device noise that
.noise gives at the cycle's bias points, in Hajimiri's cyclostationary form. Every figure
below is such an estimate and is printed with the suffix `_est`.

## 1. Method

### 1.1 Settled cycle
The oscillator with its coil, buffer and cell-1 load is built by the oscillator bench's own
circuit and operating-point helpers, in one band at a held vctrl. A 10 ns transient from the
start-up kick settles it. Its last 1.5 ns are kept with every node, and give the period, the
differential peak amplitude A and the tank capacitance C = 1 / (w0^2 L), with L the coil's
two halves in series. A charge q into tp alone moves tp - tn by q / 2C, so
q_max = 2 C A and an ideal tank has Gamma = cos(phase) for phase taken from the rising zero
crossing of tp - tn. Note that L(f) depends on Gamma / q_max only, which the kicks read
directly, so the choice of q_max scales Gamma and not the result.

### 1.2 ISF
A second transient repeats the settling and then gives 30 kicks into tp, 16 cycles apart,
each a 4 ps trapezoid: 24 of 1.5 % of q_max stepped by 1/24 of the period, four of 3 % at
four of those phases for linearity, and two windows with no kick for the floor. The rising
crossings of each window, less the first 8 cycles while the amplitude recovers, are fitted
together with the next window's as one period and an intercept each. The change of
intercept is the phase step, and Gamma is the step over the kick's share of q_max. The
extraction fails on a lost or extra crossing, a window with fewer than three usable
crossings and an unordered record.

### 1.3 Device noise
At 24 phases of the settled cycle every node voltage is held through a 1 kH inductor from a
source, so each device sits at its large-signal bias point while the nodes are free at every
noise frequency. Sources of the top level and the coil's inner nodes are not held, since
holding them would close loops of sources and inductors. For each phase, .noise (no KLU) reads
the noise referred to a current source into tp, with tp - tn as the output, at the carrier
and from 1 kHz to 20 MHz. The low band is fitted as white + B / f.

### 1.4 Phase noise
Each density gives a modulating function alpha = sqrt(density / its largest), and
Gamma_eff = Gamma x alpha. The terms of L(f) = 10 log10(sum / (2 q_max^2 (2 pi f)^2)) are
listed in the table below.

| Term | Weight | Density |
|------|--------|---------|
| Carrier harmonics | rms^2 - mean^2 of Gamma x alpha(carrier) | largest density at the carrier |
| White at the offset | mean^2 of Gamma x alpha(low white) | largest low-band white |
| Flicker at the offset | mean^2 of Gamma x alpha(flicker) | largest B, over f |

With the low-band density equal to the carrier's, the sum is Gamma_eff_rms^2 x i_n^2/df.
`measure()` returns `l_dbc_est(f)` for the loop model to shape by the loop's transfer.

## 2. Figures at tt

Band 19 at vctrl 0.6 V, tt at 27 C, header and cells of the model bench's tt run of the
rehearsal (build/gate2/model_tt). The default of 100 steps a cycle made the first column
(build/h6/tt_100steps) and 50 steps the second (build/h6/tt). The table below lists both.

| Figure | 100 steps | 50 steps | Unit |
|--------|-----------|----------|------|
| f0 | 3.1485 | 3.1463 | GHz |
| Differential peak amplitude | 0.478 | 0.478 | V |
| q_max | 1.879 | 1.881 | pC |
| Gamma_rms | 0.726 | 0.727 | |
| Gamma_dc | 0.0003 | 0.0107 | |
| Gamma_eff_rms | 0.445 | 0.446 | |
| Gamma_eff_dc (flicker) | 0.0036 | 0.0146 | |
| Linearity, 3 % against 1.5 % kicks | 2.6 | 2.1 | % of Gamma_max |
| Null window floor | 0.29 | 0.12 | % of Gamma_max |
| Amplitude before a kick against settled | 0.29 | 0.30 | % |
| Noise into tp at the carrier, largest | 55.8 | 55.7 | pA/rtHz |
| Low-band white into tp, largest | 449 | 449 | pA/rtHz |
| Device flicker corner (low band) | 187 | 187 | kHz |
| L(100 kHz) | -96.5 | -96.0 | dBc/Hz |
| L(1 MHz) | -116.5 | -116.5 | dBc/Hz |
| 1/f^3 corner of L(f) | 0.8 | 13 | kHz |
| CPU: settled cycle | 9.9 | 5.9 | s |
| CPU: noise deck | 12.2 | 9.7 | s |
| CPU: kicks | 144 | 78 | s |

The noise into tp is 22 pA/rtHz over most of the cycle and rises to 56 pA/rtHz at the zero
crossings, where both transistors conduct and Gamma is largest, so Gamma_eff_rms is 0.45
against Gamma_rms 0.73. The low band's 450 pA/rtHz is mostly the 5 kOhm base resistors'
noise carried to the collectors at baseband. It reaches the phase only through Gamma_dc.

L(1 MHz) is -116.5 dBc/Hz against the noise budget's -107 dBc/Hz or better, and agrees with
the -116 dBc/Hz that Leeson's formula gives for 0.48 V. Gamma_dc is a small difference of
steps of up to 0.016 rad and moved from 0.011 to 0.0003 between 50 and 100 steps a cycle, so it
is not resolved to better than about 0.01. The 1/f^3 corner follows it, and both runs put the
corner far below 100 kHz.

## 3. Not done

- 200 steps a cycle (the jitter setting) was not run. It would confirm Gamma_dc and the corner.
- Other corners, bands and vctrl levels were not run, nor was any run through `signoff`.
- The tail's low-frequency noise reaches the phase through amplitude and the varactors'
  AM to PM conversion, which a kick into the tank does not see. It is not in the estimate.
- q_max rests on the coil's nominal inductance, and Gamma peaks at 1.08 to 1.09 where an ideal tank
  gives 1. This scales Gamma and q_max together and does not change L(f).
