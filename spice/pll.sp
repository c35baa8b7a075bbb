* Epicycle-Tx: the whole analog loop, a level above the leaf blocks (it only instantiates).
* Reference in, 3.0625 to 3.1875 GHz CML clock out to the serializer; the logic (MASH,
* sequencer, calibration) drives the modulus M[5:0], the band, the pump code and the enables,
* and takes fdiv (cell 1's mod out, which is also its clock clk_div) and the prescaler's count.
* vdd33d and vddd are the divider's 3.3 V and 1.2 V supplies, pins of their own so that its
* switching currents stay off the oscillator's and the pump's supplies (on the chip they are
* the same rails as vdd33 and vdd).
* Block diagram and budgets: Epicycle-Tx architecture, section "Blocks, ports and budgets".
.subckt pll ref m0 m1 m2 m3 m4 m5 fdiv b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 icp4 icp5
+ bleed_en force_en en cnt_en q0 q1 q2 clkp clkn vdd33 vdd33d vdd vddd vss
* bias: tails, the pump's temperature-stable reference and vforce
xbias en iref_cp itail_vco itail_c1 itail_c2 itail_buf vforce vdd33 vdd vss bias
* oscillator; its vctrl is the filter's last node vc3
xvco vcop vcon vc3 b0 b1 b2 b3 b4 en vbias itail_vco vdd33 vss vco
* divider 16..63: two CML 2/3 cells, level shifter, three TSPC cells, prescaler
xdiv vcop vcon m0 m1 m2 m3 m4 m5 fdiv ck4 cnt_en q0 q1 q2 itail_c1 itail_c2 vdd33d vddd vss divider
* CML buffer to the serializer
xbuf vcop vcon clkp clkn itail_buf vdd33 vss buf
* phase detector, pump and third-order filter
xpfd ref fdiv up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref_cp vdd vss cp
xlpf vctrl vc2 vc3 vss lpf
.ends pll
