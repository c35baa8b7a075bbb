# pump: estimated wire loads on the PFD, pump, filter and bias

Failure: the schematics of the PFD, pump, filter and bias carried no wire capacitance, while
their benches must include an estimate of it.

Fix: a capacitor to vss on every internal net, labelled as an estimated wire load: about
2 fF plus 0.2 fF/um of estimated length (3 to 22 fF), 8 to 10 fF on the nets that leave a
block (up, upb, dn, dnb, vctrl, vc2, vc3, iref_cp, vforce and the four tails) and 5 fF on the
code and control lines from the logic. Each block loads the nets it drives, so no net is
counted twice. The kit's MOS subcircuits compute as, ad, ps and pd from w and ng whenever as
is left at 0 (an operating point of an lv NMOS of w=10u ng=2 m=3 showed as = 3.4 pm2 and
ad = 1.9 pm2), so every device already had its junction areas and none is set by hand.

Effect at tt, the same circuits with and without the loads (signoff sim of the pump and
pumpdc benches):

| figure | without | with |
|---|---|---|
| ref_spur_085_dbc | -55.14 | -55.29 |
| ref_spur_060_dbc | -57.68 | -57.79 |
| ref_spur_035_dbc | -59.64 | -59.73 |
| phase_offset_ns | 2.067 | 2.032 |
| dummy_err_mv | 37.5 | 38.6 |
| pump_idd_ma | 0.535 | 0.543 |
| force_settle_ns | 170.8 | 140.8 |

The pumpdc bench's DC figures (cp_window_err_pct, icp_r2_unit_mv, force_rout_vctrl_ohm and
the DAC's) did not move in their printed digits. Why the settling time fell with the loads was
not looked into: it is the last crossing of a 1 mV band by a slow tail, which small changes
move by tens of nanoseconds.
