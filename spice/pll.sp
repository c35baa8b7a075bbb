* pll.sp: Epicycle-Tx analog loop, leaf blocks only
* ==============================================================================

* vdd33d and vddd are the divider's own supply pins, on the chip the vdd33 and vdd rails: they
* keep its switching currents off the oscillator and the pump.

.subckt pll ref m0 m1 m2 m3 m4 m5 fdiv b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 icp4 icp5
+ vf0 vf1 vf2 vf3 vf4 vf5 bleed_en force_en pfd_rst en cnt_en q0 q1 q2 q3 q4 clkp clkn
+ vdd33 vdd33d vdd vddd vss

* bias, tails and vforce
xbias en vf0 vf1 vf2 vf3 vf4 vf5 iref_cp itail_vco itail_c1 itail_c2 itail_buf vforce
+ vdd33 vdd vss bias

* oscillator on the filter's last node
xvco vcop vcon vc3 b0 b1 b2 b3 b4 en vbias itail_vco vdd33 vss vco

* divider 16..63
xdiv vcop vcon m0 m1 m2 m3 m4 m5 fdiv ck4 cnt_en q0 q1 q2 q3 q4 itail_c1 itail_c2 vdd33d vddd vss
+ divider

* buffer to the serializer
xbuf vcop vcon clkp clkn itail_buf vdd33 vss buf

* phase detector, pump, filter
xpfd ref fdiv pfd_rst up upb dn dnb vdd vss pfd
xcp up upb dn dnb ref vctrl vg2 vg3 vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce
+ iref_cp vdd vss cp
xlpf vctrl vg2 vg3 vc2 vc3 vss lpf

.ends pll
