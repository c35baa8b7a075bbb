* lpf.sp: third-order passive loop filter, rppd and cap_cmim
* ==============================================================================

.subckt lpf vctrl vg2 vg3 vc2 vc3 vss

* ---- network -----------------------------------------------------------------
* C3 is 1.2 pF in all at the window's middle, of which the VCO's varactor input is about
* 1 pF; this file holds 0.2 pF. R2 and R3 are the bias block's rppd kind, so Icp x R2 tracks.
* They hang on vg2 and vg3, which the pump's transfer switches join to vctrl while ref is low,
* from about 0.6 ns after its fall at tt.
xc1   vctrl vss cap_cmim w=57.5u l=57.5u                  $ C1 5 pF
xr2   vg2   vc2 vss rppd w=2u l=18.4u                     $ R2 2.4 kOhm and its switch, closed 43 % of the cycle
xc2a  vc2   vss cap_cmim w=157.5u l=157.5u                $ C2 112 pF, three plates of 37.5 pF (lpf-zero-at-slow.md)
xc2b  vc2   vss cap_cmim w=157.5u l=157.5u
xc2c  vc2   vss cap_cmim w=157.5u l=157.5u
xr3   vg3   vc3 vss rppd w=2u l=21u                       $ R3 2.75 kOhm and its switch, closed 43 % of the cycle
xc3   vc3   vss cap_cmim w=11.5u l=11.5u                  $ C3's own 0.2 pF

* ---- estimated wire loads ----------------------------------------------------
cw_vc3 vc3 vss 10f     $ to the VCO's varactors
.ends lpf
