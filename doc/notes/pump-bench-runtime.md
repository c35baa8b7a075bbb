# Pump bench: three lock decks over the plan's run time

**Failure.** The reference-spur bench (bench pump) cost 121.6 to 163.6 CPU-seconds a point
in the clean-clone rehearsal of CI (the 20 mismatch samples the most), against the plan's
120. Its rows run 23 points, and each point runs three lock decks.

**Cause.** Each lock deck ran 177 ns: 1 ns, three forced reference periods, six periods of
settling, a window of 12 periods and one period past the window that nothing reads (the last
divider edge read lies about 6 ns before the window's end). A copy of the 0.85 V deck at tt
with `rusage all` took 2461 time points (2265 accepted), 11084 Newton iterations and 53.0 s,
with matrix load 43.5 s of 52.3 s of analysis. About 100 time points fall in every
reference period, 1297 of the 2264 steps at the 100 ps largest step.

**Fix.** Two changes, each compared on copies of the 0.85 V deck at tt with `rusage all`:

| change | figures | the deck's CPU |
|---|---|---|
| the run ends one step past the window, not one period, and KLU (`.option klu`) | identical to the printed digits at tt | 53.0 s to 43.4 s |
| a window of 8 periods in place of 12, from the same start | worst spur 0.03 dB higher | 43.4 s to 32.0 s |

KLU alone gave 0.9x the run time. The window still starts six periods after the release, so
the spur is read at the same state of the loop. The spur is the component at fref once a straight line is removed, and 8
whole periods resolve it. From the same run, the spur over windows of 8 and 12 periods
differed by 0.19 dB at 0.35 V, 0.08 dB at 0.6 V and 0.03 dB at 0.85 V.

Two other cuts were tried on the same deck and not taken. One forced period in place of
three moved the spur by 0.13 dB, but the dummy error at 0.85 V from 24.2 to 9.5 mV. The dummy node
decays for the whole run from about 160 mV above vctrl at the operating point, so every mean
over the window depends on its absolute time. A 200 ps largest step moved the phase offset
by 48 ps (the divider's edges sit on the time-step grid, pump-spur-divider-edges.md) and the
spur by 0.2 dB.

**Results.** Every run is `signoff sim signoff/epicycle.toml pump --corner tt --samples 0 -j 1`,
before the change in build/pumpcut/pump-tt-before and after it in build/pumpcut/pump-tt, on a
machine shared with other runs.

| figure | before | after |
|---|---|---|
| ref_spur_dbc (0.85 V) | -55.819 | -55.790 |
| ref_spur_060_dbc | -58.441 | -58.524 |
| ref_spur_035_dbc | -60.270 | -60.080 |
| vctrl_lock_v | 0.59256 | 0.59686 |
| phase_offset_ns | 1.9118 | 1.8865 |
| dummy_err_mv | 25.666 | 24.681 |
| pump_idd_ma | 0.54201 | 0.54168 |
| vc2_drift_mv | 1.521 | 0.794 |
| CPU seconds of the point | 147.1 | 93.5 |

The figures below the spurs are means or changes over the window, and the loop is still
settling in it, so they move with the window's length. vc2's drift is over 8 periods
in place of 12 (0.10 against 0.13 mV a period). No row reads them.

Two mismatch samples at tt (`--samples 2 -j 2`, build/pumpcut/pump-tt-s2) printed -55.858
and -55.776 dBc, against -55.811 and -55.867 in the rehearsal's records of the same samples,
and the 8-period window read from those records gives -55.858 and -55.776 again. The points
took 93.3 and 81.1 CPU-seconds (133.1 and 140.9 in the rehearsal, with eight runs at once).

At fast (build/pumpcut/pump-fast) the worst spur, at 0.85 V, went from -53.627 dBc in the
rehearsal to -53.562 dBc, 0.065 dB higher. The 8-period window read from the rehearsal's
record gives -53.573, so KLU moved it by 0.011 dB there. The dummy error went from 35.13 to
32.58 mV and vc2's drift from 2.49 to 1.49 mV. The point took 77.9 CPU-seconds (132.0 in the
rehearsal). At slow (build/pumpcut/pump-slow) it went from -57.773 to -57.681 dBc, 0.09 dB
higher, the value the 8-period window gives on the rehearsal's record, in 66.8 CPU-seconds
(121.6 in the rehearsal).

The 0.85 V deck alone, in copies with `rusage all`, went from 53.0 to 32.0 s, from 11084 to
8596 Newton iterations and from 2461 to 1919 time points (1766 accepted).
