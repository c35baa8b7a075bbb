* lpf.sp: third-order passive loop filter, rppd and cap_cmim
* ==============================================================================

.subckt lpf vctrl vc2 vc3 vss

* ---- network -----------------------------------------------------------------
* C3 is 1.2 pF in all at the window's middle, of which the VCO's varactor input is about
* 1 pF; this file holds 0.2 pF. R2 and R3 are the bias block's rppd kind, so Icp x R2 tracks.
xc1   vctrl vss cap_cmim w=57.5u l=57.5u                  $ C1 5 pF
xr2   vctrl vc2 vss rppd w=2u l=46u                       $ R2 6.0 kOhm
xc2a  vc2   vss cap_cmim w=157.5u l=157.5u                $ C2 112 pF, three plates of 37.5 pF (lpf-zero-at-slow.md)
xc2b  vc2   vss cap_cmim w=157.5u l=157.5u
xc2c  vc2   vss cap_cmim w=157.5u l=157.5u
xr3   vctrl vc3 vss rppd w=2u l=61.5u                     $ R3 8.0 kOhm
xc3   vc3   vss cap_cmim w=11.5u l=11.5u                  $ C3's own 0.2 pF

* ---- estimated wire loads ----------------------------------------------------
cw_vc3 vc3 vss 10f     $ to the VCO's varactors
.ends lpf
