* Epicycle-Tx loop filter: third order, passive, rppd and cap_cmim.
*
* vctrl (pump output) -- C1 5 pF to vss; R2 6 kOhm to vc2, C2 150 pF to vss; R3 8 kOhm to vc3.
* C3 is 1.2 pF in all, of which about 1 pF is the VCO's varactor input, so this file holds only
* 0.2 pF. Values from the hand calculation of the exact network (Epicycle-Tx design review,
* finding R14): crossover 0.71 MHz, phase margin 63 degrees at Icp 190 uA and Kvco 100 MHz/V.
* R2 and R3 are rppd 2 um wide, the kind of the bias block's resistors, so Icp x R2 tracks.
* cap_cmim is 1.5 fF/um2 (x0.9 at cap_bcs, x1.1 at cap_wcs). At tt (ngspice, AC and DC of the
* filter alone): C1 4.97 pF, C2 148.9 pF, C3 0.20 pF, R2 5.98 kOhm, R3 7.98 kOhm.

.subckt lpf vctrl vc2 vc3 vss
xc1 vctrl vss cap_cmim w=57.5u l=57.5u $ C1 5 pF
xr2 vctrl vc2 vss rppd w=2u l=46u $ R2 6.0 kOhm (260 Ohm/sq, 23 squares and heads)
xc2a vc2 vss cap_cmim w=157.5u l=157.5u $ C2, one quarter: 37.5 pF
xc2b vc2 vss cap_cmim w=157.5u l=157.5u $ C2, second quarter
xc2c vc2 vss cap_cmim w=157.5u l=157.5u $ C2, third quarter
xc2d vc2 vss cap_cmim w=157.5u l=157.5u $ C2, fourth quarter
xr3 vctrl vc3 vss rppd w=2u l=61.5u $ R3 8.0 kOhm
xc3 vc3 vss cap_cmim w=11.5u l=11.5u $ C3's own part, 0.2 pF (the VCO adds about 1 pF)
.ends lpf
