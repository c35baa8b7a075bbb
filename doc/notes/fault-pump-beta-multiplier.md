# Fault: the pump's reference from a beta multiplier

**Failure.** The first planted fault of finding R3
(`tests/cases/faults/pump_from_multiplier.patch`) removes the two R3 resistors of the bias core
and shortens Rp, so that the core's current is the PTAT part alone. It fails icp_r2_tracking
on the pumpdc bench, but on the model bench at slow, on a copy that was not kept, it gave no
bandwidth figure. The forced levels moved to 0.474, 0.814 and 1.078 V at codes 5, 30 and 55,
one channel read out of range, and the channels that locked read 1.14 to 1.36 MHz, under the
1.5 MHz of bandwidth_max.

**Cause.** That patch edits the core, which feeds every output of the bias block. The vforce
DAC's string current moved with the pump's reference, so the calibration read the oscillator
at 0.474 to 1.078 V instead of 0.35 to 0.85 V.

**Fix.** A second patch (`tests/cases/faults/pump_beta_multiplier.patch`) changes only the
pump's reference current. iref_cp is mirrored from a MOS beta multiplier of its own, and the
core, the tails and the vforce DAC are left as they are. Its devices are listed below.

| device | size | role |
|---|---|---|
| xmb1 | hv NMOS 3/4 um | diode, K = 1 |
| xmb2 | hv NMOS 3/4 um, m = 4 | K = 4, source on xrb |
| xrb | rppd 2/67 um, about 8.7 kOhm | R2's kind |
| xmbp, xmbm | hv PMOS 40/4 um, ng = 4 | mirror, the same as xmo1 |
| xmbu, xmbc, xmbt | hv PMOS 0.5/20 um, hv NMOS 3/4 um, hv NMOS 1/1 um | start-up |
| xmbdp, xmbdn, xmbdu | as the core's enable devices | off while en is low |

The current is I = 2 (1 - 1/sqrt(K))^2 / (mu Cox (W/L) R^2), so Icp x R2 goes as 1 / (mu R).
Operating points of the bias block alone, with an NMOS diode on iref_cp and an rppd of R2's
size at the same temperature, gave the following.

| corner | iref_cp at -40 / 27 / 125 C (uA) | Icp x R2 at -40 / 27 / 125 C (V) |
|---|---|---|
| tt | 38.1 / 49.6 / 76.9 | 0.226 / 0.296 / 0.469 |
| slow | 33.6 / 43.3 / 66.5 | 0.219 / 0.285 / 0.446 |
| fast | 43.9 / 57.5 / 90.0 | 0.234 / 0.310 / 0.494 |

Unpatched, Icp x R2 read 0.295 to 0.298 V at the same nine points, and vforce at code 30 was
the same with and without the patch (0.598 to 0.602 V). At the corners' own temperatures Icp x
R2 is x1.51 at slow and x0.79 at fast of its tt value, against the x1.53 and x0.68 that finding
R3 estimates. At slow xmb2 keeps 0.42 V of drain-source voltage above its saturation voltage,
and iref_cp moved by 0.6 % for 165 mV of vdd33. In transients from zero (vdd33 ramped in 1 us,
en high or rising at 2 us) the multiplier reached its current at all three corners, by 0.24 to
0.41 us after en. With xmbt removed it stayed at zero at tt and slow.

The model bench on a patched copy gave the following figures. The unpatched run at slow is
shown for comparison.

| channel | slow, patched (MHz) | slow, unpatched (MHz) | tt, patched (MHz) |
|---|---|---|---|
| search_ref | 1.735 | 1.119 | 1.155 |
| override_36 | 1.684 | 1.102 | 1.133 |
| override_84 | 1.641 | 1.126 | 1.137 |
| ratio_24.99_early | 1.756 | 1.132 | 1.162 |
| ratio_24.99_late | 1.639 | 1.132 | 1.162 |
| ratio_25.01_early | 1.727 | 1.114 | 1.156 |
| ratio_25.01_late | 1.727 | 1.114 | 1.156 |
| bw_max_mhz | 1.756 | 1.132 | 1.162 |
| pm_min_deg | 57.3 | 59.0 | 57.9 |
| CPU (s) | 302 | 293 | 297 |

At slow bandwidth_max fails by 0.256 MHz, and the forced levels stayed at 0.351, 0.600 and
0.849 V. At tt the row passes. The fast corner was not run on the copy. A fault reruns its row
at every corner, so this one costs the model bench three times, about 15 CPU-minutes.

The runs are h4/model_slow and h4/model_tt under build/ on a patched copy of 9d363eb, and
h4/clean_slow on a clone of 20ab305, of 2026-12-22 (signoff sim, model). The two commits
differ only in the lock time's handling and its note, not in the blocks or the bandwidth.
