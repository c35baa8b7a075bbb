# Fault: varactor bias shifted by 0.2 V

**Planted.** Finding R8 asks that a 0.2 V shift of the varactor bias move the bandwidth rows.
The patch `tests/cases/faults/varactor_bias_shift.patch` raises every tap of the gate-bias
ladder in vco_tune by 0.2 V at tt, so every slice's capacitance falls 0.2 V higher in vctrl.
Two resistors of the ladder are changed, and xmvd and the slices are left as they are.

| device | unpatched | patched | role |
|---|---|---|---|
| xrl1 | rppd 2/1.9 um, about 280 Ohm | rppd 2/8.2 um, about 1.1 kOhm | lifts tap 1 and every tap above it |
| xrlf | rppd 1/23 um, about 6.0 kOhm | rppd 1/19.8 um, about 5.2 kOhm | holds the ladder's current |

Operating points of vco_tune alone at vctrl 0.6 V gave the following tap voltages.

| corner | nv0 (V) | nv1 unpatched / patched (V) | nv6 unpatched / patched (V) | shift of nv1 to nv6 (V) | ladder current (uA) |
|---|---|---|---|---|---|
| tt, 27 C | 0.834 | 0.903 / 1.104 | 1.824 / 2.026 | 0.201 to 0.202 | 246.9 / 247.1 |
| slow, 125 C | 0.811 | 0.875 / 1.066 | 1.740 / 1.931 | 0.191 | 208.4 / 208.5 |
| fast, -40 C | 0.828 | 0.903 / 1.117 | 1.891 / 2.106 | 0.214 to 0.215 | 294.6 / 294.9 |

**Effect on the oscillator.** The shift is close to one slice step (0.18 V), so the window
still holds about the same number of slices and its mean slope barely changes. Its tilt
changes instead. At tt band 16 read 97.3 and 101.8 MHz/V over the lower and upper halves of
the window, against 101.9 and 98.2 unpatched, and at fast 102.0 and 110.4 against 110.0 and
109.3. The bands' frequencies at 0.6 V fell by 13 to 22 MHz at tt and 15 to 25 MHz at fast
(medians 16 and 19 MHz), about one band step of 17.8 MHz. Eleven of the 14 channels at tt and
fast therefore locked one or two bands higher. The forced levels of the calibration did not
move (0.350, 0.600 and 0.849 V at tt).

**Effect on the bandwidth rows.** At tt and fast the rows moved but none left its limit. At
tt bandwidth_max rose by 0.051 MHz (4.2 %) and bandwidth_min by 0.004 MHz. At fast
bandwidth_min rose by 0.034 MHz (3.0 %) and bandwidth_max by 0.002 MHz. No channel moved by
more than 5.3 %, and the pump code changed on 9 of the 14 channels as the calibration followed
the new band and lock voltage. The figures by row are listed below.

| corner | bw_min (MHz) | bw_max (MHz) | pm_min (deg) | lock_time (us) | CPU (s) |
|---|---|---|---|---|---|
| tt, unpatched | 1.125 | 1.218 | 56.9 | 12.53 | 288 |
| tt, patched | 1.129 | 1.269 | 56.2 | 12.44 | 284 |
| slow, unpatched | 1.099 | 1.242 | 58.2 | 13.29 | 294 |
| slow, patched | none | none | none | none | 166 |
| fast, unpatched | 1.145 | 1.218 | 54.6 | 12.89 | 383 |
| fast, patched | 1.180 | 1.220 | 54.2 | 12.63 | 357 |

The channels at tt gave the following. Each cell holds the unpatched and then the patched value.

| channel | band | pump code | lock voltage (V) | bandwidth (MHz) | margin (deg) | lock time (us) |
|---|---|---|---|---|---|---|
| search_ref | 19 / 20 | 14 / 13 | 0.630 / 0.608 | 1.218 / 1.168 | 58.2 / 57.3 | 12.53 / 12.44 |
| override_36 | 19 / 20 | 13 / 14 | 0.361 / 0.361 | 1.125 / 1.129 | 56.9 / 56.2 | 8.74 / 9.54 |
| override_84 | 17 / 17 | 15 / 13 | 0.842 / 0.841 | 1.190 / 1.144 | 59.1 / 58.3 | 9.47 / 9.65 |
| ratio_24.99_early | 18 / 18 | 14 / 14 | 0.567 / 0.730 | 1.208 / 1.269 | 57.9 / 57.9 | 11.49 / 11.31 |
| ratio_24.99_late | 18 / 18 | 14 / 14 | 0.567 / 0.730 | 1.208 / 1.269 | 57.9 / 57.9 | 11.84 / 11.17 |
| ratio_25.01_early | 18 / 19 | 14 / 14 | 0.591 / 0.580 | 1.210 / 1.227 | 58.0 / 57.2 | 11.66 / 11.55 |
| ratio_25.01_late | 18 / 19 | 14 / 14 | 0.591 / 0.580 | 1.210 / 1.227 | 58.0 / 57.2 | 11.40 / 10.67 |

The channels at fast gave the following, in the same form.

| channel | band | pump code | lock voltage (V) | bandwidth (MHz) | margin (deg) | lock time (us) |
|---|---|---|---|---|---|---|
| search_ref | 11 / 12 | 14 / 14 | 0.635 / 0.641 | 1.181 / 1.186 | 56.1 / 55.4 | 12.89 / 12.63 |
| override_36 | 11 / 12 | 14 / 16 | 0.362 / 0.362 | 1.145 / 1.180 | 54.6 / 54.2 | 9.87 / 9.95 |
| override_84 | 8 / 9 | 15 / 14 | 0.843 / 0.842 | 1.218 / 1.220 | 57.1 / 56.4 | 9.76 / 9.11 |
| ratio_24.99_early | 9 / 11 | 14 / 15 | 0.716 / 0.559 | 1.169 / 1.206 | 56.4 / 55.1 | 12.06 / 11.25 |
| ratio_24.99_late | 9 / 11 | 14 / 15 | 0.716 / 0.559 | 1.169 / 1.206 | 56.4 / 55.1 | 11.45 / 11.81 |
| ratio_25.01_early | 10 / 11 | 14 / 15 | 0.573 / 0.585 | 1.159 / 1.219 | 55.7 / 55.3 | 11.25 / 11.78 |
| ratio_25.01_late | 10 / 11 | 14 / 15 | 0.573 / 0.585 | 1.158 / 1.219 | 55.7 / 55.3 | 11.43 / 11.87 |

**Slow corner.** On the patched copy at slow the model bench stopped in its oscillator read
and printed no bandwidth. Band 28 at 0.85 V did not settle, because its last 3 cycles spread
over 1.052 MHz against the bench's 1 MHz. The same sweep deck, run again outside the bench on
both copies, gave 1.052 MHz patched and 0.869 MHz unpatched for band 28, the largest spread of
either sweep, so that level has little margin even without the fault. Signoff reported
bandwidth_min, bandwidth_max, phase_margin and lock_time at slow as not measured, and a row not
measured fails.

**Runs.** The model bench (signoff sim, model) ran on 2026-12-23 at tt, slow and fast, each on
one core. The patched runs are build/h5/patched/build/h5/model_tt, model_slow and model_fast,
on a clone of 47ed0e6 with the patch applied. The unpatched runs are the same folders under
build/h5/clean/build/h5 on a clone of 47ed0e6. The unpatched figures equal those of 65f102f,
which differs from 47ed0e6 only in the README and the pending list. The six runs took
1771 CPU-seconds, about 30 CPU-minutes. The ladder's operating points are in build/h5/op, and
the band 28 sweeps in build/h5/diag_slow_clean and build/h5/diag_slow_patched.

**Not run.** A shift of -0.2 V was not planted. The slow corner has no patched bandwidth figure.
The oscillator, tuning and loop benches were not run on the patched copy.
