* lpf.sp: third-order passive loop filter, rppd and cap_cmim
* ==============================================================================

.subckt lpf vctrl vg2 vg3 vc2 vc3 vss

* ---- network -----------------------------------------------------------------
* C3 is 1.2 pF in all at the window's middle, of which the VCO's varactor input is about
* 1 pF; this file holds 0.2 pF. R2 and R3 are the bias block's rppd kind, so Icp x R2 tracks.
* They hang on vg2 and vg3, which the pump's transfer switches join to vctrl half of each cycle.
xc1   vctrl vss cap_cmim w=57.5u l=57.5u                  $ C1 5 pF
xr2   vg2   vc2 vss rppd w=2u l=21.8u                     $ R2 2.85 kOhm and its switch, closed half the cycle
xc2a  vc2   vss cap_cmim w=157.5u l=157.5u                $ C2 112 pF, three plates of 37.5 pF (lpf-zero-at-slow.md)
xc2b  vc2   vss cap_cmim w=157.5u l=157.5u
xc2c  vc2   vss cap_cmim w=157.5u l=157.5u
xr3   vg3   vc3 vss rppd w=2u l=26.1u                     $ R3 3.4 kOhm and its switch, closed half the cycle
xc3   vc3   vss cap_cmim w=11.5u l=11.5u                  $ C3's own 0.2 pF

* ---- estimated wire loads ----------------------------------------------------
cw_vc3 vc3 vss 10f     $ to the VCO's varactors
.ends lpf
