# Crossings: the force buffer's output resistance over 100 Ohm

Failure: the pumpdc bench at the crossings (`make crossings`, 20 December) missed the row
force_rout_vc2 (at most 100 Ohm) at all four crossings and force_rout_vctrl at the hot
one, on top of the slow corner where both were already listed open. The figures are in doc/crossings.md.

| Crossing | vctrl (Ohm) | vc2 (Ohm) |
|---|---|---|
| fast_hot_low (ff, 125 C, 1.14 and 3.135 V) | 108.2 | 112.7 |
| slow_fast_passives (ss, 27 C, res and cap bcs) | 89.1 | 108.1 |
| fast_slow_passives (ff, 27 C, res and cap wcs) | 96.2 | 101.5 |
| slow_cold (ss, -40 C, 1.14 and 3.135 V) | 93.4 | 150.7 |

Cause: not examined further at the crossings. The note pump-force-buffer gives the bound of a
one-stage buffer, 1/Gm, which is 93 Ohm at 1 mA and 125 C before a switch adds its
on-resistance, so the hot crossing misses even with fast devices.

Fix: the two-stage force buffer (pump-force-buffer.md) replaced the one-stage buffer. With
it, and with the release's switch sizes of 2026-12-22 (pump-release-switch-balance.md),
pumpdc at the four crossings read force_rout_vctrl at most 0.14 Ohm and force_rout_vc2 at
most 84.9 Ohm (slow_cold), so both rows are met there (`python3 benches/crossings.py -j 2
--bench pumpdc --bench pumpstep --bench pump`, runs in build/crossings, doc/crossings.md).
The slow_cold figure for vc2 keeps only 15 % of margin, since the PMOS switches were
narrowed from twice to 1.6 times the NMOS width.
