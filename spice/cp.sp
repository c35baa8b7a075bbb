* cp.sp: charge pump, 6-bit current, bleed, force buffer
* ==============================================================================

.subckt cp up upb dn dnb ref vctrl vg2 vg3 vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce
+ iref vdd vss

* ---- reference and gate lines ------------------------------------------------
* Icp = 12.5 uA x (code + 1). The code switches gate lines, never drains, so nothing sits in
* series with the outputs. The unit's drain sits under a wide-swing cascode at 0.2 to 0.4 V,
* the same as every DAC A unit's (pump-cascode-headroom.md).
* A bit turned on shares the gate line gl with its own discharged line, and the diode's
* 50 uA alone took 0.5 to 1.1 us to restore it (pump-gate-line-settling.md). The diode's loop
* closes through the replica follower xfr onto its own small gate node ig, and xfd, four
* times xfr at the same current density, copies ig onto gl.
xmref nr1 ig   vss vss sg13_lv_nmos w=5u l=6u m=4        $ 4 units, 50 uA; Vgs near 0.45 V, so an off unit leaks a thousandth
xmrc  iref vc  nr1 vss sg13_lv_nmos w=12u l=1u m=4       $ cascode, DAC A's density
xfr   vdd  iref ig  vss sg13_lv_nmos w=10u l=0.5u        $ replica follower, 12.5 uA
xfrs  ig   ig   vss vss sg13_lv_nmos w=5u l=6u           $ one unit
xfd   vdd  iref gl  vss sg13_lv_nmos w=10u l=0.5u m=4    $ line driver, 50 uA; 25 uA missed 0.2 us at slow
xfds  gl   gl   vss vss sg13_lv_nmos w=5u l=6u m=4       $ four units
xvcd  vc   vc  vss vss sg13_lv_nmos w=2u l=4u            $ W/L 1/2 at 12.5 uA: vc 0.2 to 0.4 V above a cascode's Vgs
xvcp  vc   pb  vdd vdd sg13_lv_pmos w=10u l=1u           $ 12.5 uA
xcnb  iref vss cap_cmim w=52u l=52u                      $ 4 pF: dominant pole of the diode's loop, ig's well above it
xi0   icp0b icp0 vdd vss sg13g2_inv_1
xi1   icp1b icp1 vdd vss sg13g2_inv_1
xi2   icp2b icp2 vdd vss sg13g2_inv_1
xi3   icp3b icp3 vdd vss sg13g2_inv_1
xi4   icp4b icp4 vdd vss sg13g2_inv_1
xi5   icp5b icp5 vdd vss sg13g2_inv_1

* gate lines: pass or pull down
xs0   g0 icp0  gl   vss sg13_lv_nmos w=2u l=0.13u        $ 2 um a unit, so every line follows gl within a few ns
xz0   g0 icp0b vss  vss sg13_lv_nmos w=1u l=0.13u
xs1   g1 icp1  gl   vss sg13_lv_nmos w=4u l=0.13u
xz1   g1 icp1b vss  vss sg13_lv_nmos w=1u l=0.13u
xs2   g2 icp2  gl   vss sg13_lv_nmos w=8u l=0.13u
xz2   g2 icp2b vss  vss sg13_lv_nmos w=1u l=0.13u
xs3   g3 icp3  gl   vss sg13_lv_nmos w=16u l=0.13u
xz3   g3 icp3b vss  vss sg13_lv_nmos w=1u l=0.13u
xs4   g4 icp4  gl   vss sg13_lv_nmos w=32u l=0.13u
xz4   g4 icp4b vss  vss sg13_lv_nmos w=1u l=0.13u
xs5   g5 icp5  gl   vss sg13_lv_nmos w=64u l=0.13u
xz5   g5 icp5b vss  vss sg13_lv_nmos w=1u l=0.13u

* ---- DAC A: into the up source's diode ---------------------------------------
xa6   a6 gl   vss vss sg13_lv_nmos w=5u l=6u m=1         $ always-on unit
xc6   pd vc   a6  vss sg13_lv_nmos w=12u l=1u m=1        $ drain at xmref's level
xa0   a0 g0   vss vss sg13_lv_nmos w=5u l=6u m=1
xc0   pd vc   a0  vss sg13_lv_nmos w=12u l=1u m=1
xa1   a1 g1   vss vss sg13_lv_nmos w=5u l=6u m=2
xc1   pd vc   a1  vss sg13_lv_nmos w=12u l=1u m=2
xa2   a2 g2   vss vss sg13_lv_nmos w=5u l=6u m=4
xc2   pd vc   a2  vss sg13_lv_nmos w=12u l=1u m=4
xa3   a3 g3   vss vss sg13_lv_nmos w=5u l=6u m=8
xc3   pd vc   a3  vss sg13_lv_nmos w=12u l=1u m=8
xa4   a4 g4   vss vss sg13_lv_nmos w=5u l=6u m=16
xc4   pd vc   a4  vss sg13_lv_nmos w=12u l=1u m=16
xa5   a5 g5   vss vss sg13_lv_nmos w=5u l=6u m=32
xc5   pd vc   a5  vss sg13_lv_nmos w=12u l=1u m=32
xmpd  pd pd   vdd vdd sg13_lv_pmos w=10u l=2u m=48       $ Vsg about 0.5 V at 190 uA; L = 2 um for 1.5 % copy accuracy
xmpu  nu pd   vdd vdd sg13_lv_pmos w=10u l=2u m=48       $ up source

* ---- DAC D: down sink --------------------------------------------------------
xd6   nd gl   vss vss sg13_lv_nmos w=5u l=6u m=1
xd0   nd g0   vss vss sg13_lv_nmos w=5u l=6u m=1
xd1   nd g1   vss vss sg13_lv_nmos w=5u l=6u m=2
xd2   nd g2   vss vss sg13_lv_nmos w=5u l=6u m=4
xd3   nd g3   vss vss sg13_lv_nmos w=5u l=6u m=8
xd4   nd g4   vss vss sg13_lv_nmos w=5u l=6u m=16
xd5   nd g5   vss vss sg13_lv_nmos w=5u l=6u m=32

* ---- bleed, a quarter ---------------------------------------------------------
* A quarter of DAC A at every code, so the offset is Tref / 4 = 2 ns with ref leading. It is
* copied from the up source's diode, not drawn from the gate lines, where 29 um units
* (pump-bleed-single-device.md) were 70 % of the gate area (pump-gate-line-settling.md).
xpbl  nbd pd   vdd vdd sg13_lv_pmos w=9.6u l=2u m=3      $ Icp / 16 less 4 %: its drain sits 0.3 V lower than the diode's
xnbd  nbd nbd  vss vss sg13_lv_nmos w=5u l=6u m=2
xnbs  nbl nbd  vss vss sg13_lv_nmos w=5u l=6u m=8        $ four times the diode: Icp / 4
xibl  bleed_enb bleed_en vdd vss sg13g2_inv_1
* While forcing the bleed is steered into dum, never switched off, so nbl stays at vctrl's
* level and the release changes only where the current goes (design review U1).
xmbl  vctrl bleed_en nbl vss sg13_lv_nmos w=10u l=0.13u  $ tens of mV at 200 uA
xmbd  dum bleed_enb nbl vss sg13_lv_nmos w=10u l=0.13u   $ same as xmbl
xmpab pab pd vdd vdd sg13_lv_pmos w=10u l=2u m=12        $ quarter copy of the up source into dum
xmpas dum vss pab vdd sg13_lv_pmos w=10u l=0.13u ng=2    $ always on: xmpab's drop as before

* ---- steering switches -------------------------------------------------------
* With the bleed on the up source lands on dum except during its pulse; xmpab returns that
* average, so the dummy buffer only corrects ripple.
xsu1  vctrl upb nu nu  sg13_lv_pmos w=40u l=0.13u ng=8   $ n-well on nu: no body effect; 5 um fingers (pump-wide-pmos-finger.md)
xsu2  dum   up  nu nu  sg13_lv_pmos w=40u l=0.13u ng=8
xsd1  vctrl dn  nd vss sg13_lv_nmos w=20u l=0.13u
xsd2  dum   dnb nd vss sg13_lv_nmos w=20u l=0.13u

* ---- dummy buffer ------------------------------------------------------------
* Complementary 5-transistor amplifiers with outputs tied at dum, so one pair conducts at
* either end of the window.
xcd   dum vss cap_cmim w=80u l=80u                       $ 9.6 pF: dum within about 40 mV through a 2 ns pulse
xnt   tn  gl   vss vss sg13_lv_nmos w=5u l=6u m=2        $ 25 uA
xn1   da  vctrl tn vss sg13_lv_nmos w=4u l=0.5u
xn2   dum dum   tn vss sg13_lv_nmos w=4u l=0.5u
xnla  da  da  vdd vdd  sg13_lv_pmos w=4u l=1u
xnlb  dum da  vdd vdd  sg13_lv_pmos w=4u l=1u
xpb0  pb  gl   vss vss sg13_lv_nmos w=5u l=6u m=2        $ 25 uA into the PMOS bias diode
xpb1  pb  pb  vdd vdd  sg13_lv_pmos w=10u l=1u m=2
xpt   tp  pb  vdd vdd  sg13_lv_pmos w=10u l=1u m=2       $ 25 uA
xp1   db  vctrl tp vdd sg13_lv_pmos w=8u l=0.5u
xp2   dum dum   tp vdd sg13_lv_pmos w=8u l=0.5u
xpla  db  db  vss vss  sg13_lv_nmos w=2u l=1u
xplb  dum db  vss vss  sg13_lv_nmos w=2u l=1u

* ---- dummy trim --------------------------------------------------------------
* Pulses widened together leave an average current on dum (Icp / 16 for 0.5 ns), which the
* buffer above carries only at an offset of tens of mV, and each pulse's charge sharing
* follows it (pump-dummy-sustained-widening.md). This slow amplifier integrates dum - vctrl
* on xcx and trims xto until the offset is gone, so the buffer only handles the ripple.
xtt   ct  gl    vss vss sg13_lv_nmos w=1u l=6u           $ 2.5 uA
xt1   ea  dum   ct  vss sg13_lv_nmos w=4u l=1u
xt2   ec  vctrl ct  vss sg13_lv_nmos w=4u l=1u
xtla  ea  ea  vdd vdd  sg13_lv_pmos w=2u l=2u
xtlb  x   ea  vdd vdd  sg13_lv_pmos w=2u l=2u
xtlc  ec  ec  vdd vdd  sg13_lv_pmos w=2u l=2u            $ xt2 mirrored, so ct near 0.55 V at the top of the window stays off x
xtld  ef  ec  vdd vdd  sg13_lv_pmos w=2u l=2u
xtne  ef  ef  vss vss  sg13_lv_nmos w=1u l=2u
xtnf  x   ef  vss vss  sg13_lv_nmos w=1u l=2u
xut   cu  pb  vdd vdd  sg13_lv_pmos w=2u l=1u            $ 2.5 uA
xu1   eb  dum   cu  vdd sg13_lv_pmos w=8u l=1u
xu2   x   vctrl cu  vdd sg13_lv_pmos w=8u l=1u
xula  eb  eb  vss vss  sg13_lv_nmos w=1u l=2u
xulb  x   eb  vss vss  sg13_lv_nmos w=1u l=2u
xcx   x   vdd cap_cmim w=41u l=41u                       $ 2.5 pF: settles in about 20 cycles; 1 pF overshot
xto   dum x   vdd vdd  sg13_lv_pmos w=16u l=1u           $ 25 uA at Vsg near 0.55 V
xts   dum gl  vss vss  sg13_lv_nmos w=5u l=6u m=2        $ 25 uA: the most the trim can take from dum

* ---- force buffer ------------------------------------------------------------
* Two stages: a complementary pair folded into one cascode, so a pair conducts anywhere in
* 0.35 to 0.85 V while its drains stay put, then a PMOS common-source output, Miller
* compensated through a 1.4 kOhm zero resistor. Both pairs sense vctrl, so vctrl's switch is
* inside the loop and vc2's is not. With force_en low the bias, the pairs, the output stage
* and the switches are off. Only fo's hold onto vforce conducts. A footer under the sink cuts
* the leakage the hold would carry out of the DAC string, which then stays within 1.1 mV of
* its own level at 125 C instead of sagging by up to 114 mV (pump-force-idle-sag.md).

* switch drivers
* force_en is buffered here, so the logic drives one gate. Each switch type has its own
* inv_4, so the two open within 0.4 ns of each other at tt, where one inv_1 on force_enb left
* the PMOS switches on for 4 ns at slow with the sink still drawing (design review U2).
xfia  fea force_en vdd vss sg13g2_inv_1
xfib  feo fea      vdd vss sg13g2_inv_1
xfgn  gn  fea      vdd vss sg13g2_inv_4                    $ 400 um of NMOS switch gates
xfgp  gp  feo      vdd vss sg13g2_inv_4                    $ 650 um of PMOS switch gates
xfs   gf  feo  gl   vss sg13_lv_nmos w=2u l=0.13u
xfz   gf  fea  vss  vss sg13_lv_nmos w=1u l=0.13u

* bias lines
xfbp  pf  gf       vss vss sg13_lv_nmos w=5u l=6u m=2      $ 25 uA
xfpd  pf  pf       vdd vdd sg13_lv_pmos w=10u l=1u m=2
xfpu  pf  feo      vdd vdd sg13_lv_pmos w=1u l=0.13u       $ PMOS line up while idle
xfbc  pc  gf       vss vss sg13_lv_nmos w=5u l=6u          $ 12.5 uA
xfcd  pc  pc       vdd vdd sg13_lv_pmos w=5u l=2u          $ top sources at 0.18 to 0.28 V Vsd
xfbn  nc  pf       vdd vdd sg13_lv_pmos w=10u l=1u         $ 12.5 uA
xfnd  nc  nc       vss vss sg13_lv_nmos w=2u l=3u          $ bottom mirror at 0.16 to 0.30 V Vds

* input pairs
xft   tf  gf       vss vss sg13_lv_nmos w=5u l=6u m=2      $ 25 uA
xf1   fpa vctrl    tf  vss sg13_lv_nmos w=10u l=2u m=4     $ weak inversion, so both tails fit in 1.14 V
xf2   fpb vforce   tf  vss sg13_lv_nmos w=10u l=2u m=4     $ area against offset
xfqt  tq  pf       vdd vdd sg13_lv_pmos w=10u l=1u m=2     $ 25 uA
xfq1  fna vctrl    tq  vdd sg13_lv_pmos w=10u l=1u m=4
xfq2  fnb vforce   tq  vdd sg13_lv_pmos w=10u l=1u m=4

* folded cascode
xfta  fpa pf       vdd vdd sg13_lv_pmos w=10u l=1u m=2     $ 25 uA each
xftb  fpb pf       vdd vdd sg13_lv_pmos w=10u l=1u m=2
xfca  fd  pc       fpa vdd sg13_lv_pmos w=10u l=0.5u m=2
xfcb  fx  pc       fpb vdd sg13_lv_pmos w=10u l=0.5u m=2
xfda  fd  nc       fna vss sg13_lv_nmos w=5u l=0.5u m=2
xfdb  fx  nc       fnb vss sg13_lv_nmos w=5u l=0.5u m=2
xfma  fna fd       vss vss sg13_lv_nmos w=8u l=4u m=2      $ area against offset
xfmb  fnb fd       vss vss sg13_lv_nmos w=8u l=4u m=2

* output stage
* The sink ramps in through xfrk over about 0.3 us, so the pairs pull fx down from vdd
* before it draws its full current; at enable it would otherwise pull the filter down by
* 0.35 V. While idle, fx is held at vdd and fo at vforce, so both switches see a reverse
* gate bias and leak under 70 nA into the filter at 125 C. fo is held through a
* transmission gate: an NMOS alone let fo rise 0.38 V above vc2 at 0.85 V after a release,
* and the PMOS switches then leaked 0.3 pC into C2 (pump-release-output-drift.md).
xfo   fo  fx       vdd vdd sg13_lv_pmos w=4u l=0.5u m=100  $ Vsg 0.5 to 0.65 V puts fx mid-window
xfk   fo  gk       fs  vss sg13_lv_nmos w=10u l=1u m=14    $ sink, 1.6 to 2.2 mA
xfkf  fs  gs       vss vss sg13_lv_nmos w=10u l=0.13u m=14 $ footer off while idle, 0.13 um leaked least
xfrf  feo gs       vss rhigh w=0.5u l=22u                  $ 60 kOhm, straight from feo +1.28 pC at slow
xfrk  gf  gk       vss rhigh w=0.5u l=22u                  $ 60 kOhm on 5.3 pF
xfck  gk  vss      cap_cmim w=52u l=52u                    $ 4 pF swamps xfk's Cgd, so output steps leave gk alone
xfkz  gk  fea      vss vss sg13_lv_nmos w=1u l=0.13u
xfxu  fx  feo      vdd vdd sg13_lv_pmos w=4u l=0.13u       $ 1 um left +0.12 pC at 0.85 V, slow
xfkp  fo  fea      vforce vss sg13_lv_nmos w=2u l=0.13u
xfkq  fo  feo      vforce vdd sg13_lv_pmos w=2u l=0.13u
xfrz  fx  fz       vss rppd w=2u l=11u                     $ zero near 17 MHz
xfc   fz  fo       cap_cmim w=63u l=63u                    $ 6 pF Miller

* switches
* The PMOS switches are 1.6 times the NMOS width, where the charge each type leaves on the
* filter as it opens cancels best over the window: equal widths left -0.28 pC at fast and
* twice the width +0.28 pC (design review U8, pump-release-switch-balance.md).
xfn1  vctrl gn fo vss sg13_lv_nmos w=10u l=0.13u m=8
xfp1  vctrl gp fo vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=13
xfn2  vc2   gn fo vss sg13_lv_nmos w=10u l=0.13u m=32    $ outside the loop: four times vctrl's
xfp2  vc2   gp fo vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=52

* ---- transfer switch ---------------------------------------------------------
* R2 and R3 meet vctrl only while ref is low and no pulse is on. A pulse's charge then waits
* on C1 and reaches the oscillator at a fixed time in the cycle whatever its width, which
* removes the MASH's swing folded by the charge's moment. Each resistor has its own switch,
* so the open pair does not join vc3 to vc2; closed half the cycle, both are half the
* values of an ungated filter.
xxn   xfer  ref up dn vdd vss sg13g2_nor3_2
xxi   xferb xfer vdd vss sg13g2_inv_2
* Equal NMOS and PMOS widths, so their channel and overlap charges cancel near mid-window.
* What R3's switch injects lands on vc3, so it is the small one: 20 um pairs put 17 mV of
* ripple on vc3 at tt and 5 um pairs 3 mV. Both switches' resistance is measured with the
* filter and taken off R2 and R3.
xxn2  vctrl xfer  vg2 vss sg13_lv_nmos w=10u l=0.13u m=2 $ 50 to 400 Ohm over the window and corners
xxp2  vctrl xferb vg2 vdd sg13_lv_pmos w=10u l=0.13u m=2
xxn3  vctrl xfer  vg3 vss sg13_lv_nmos w=5u l=0.13u      $ 0.2 to 1.8 kOhm
xxp3  vctrl xferb vg3 vdd sg13_lv_pmos w=5u l=0.13u

* ---- estimated wire loads ----------------------------------------------------
cw_nr1   nr1   vss 4f
cw_vc    vc    vss 12f   $ 50 um, seven cascode gates
cw_pb    pb    vss 6f
cw_iref  iref  vss 6f
cw_gl    gl    vss 16f   $ 70 um, gate line of every DAC
cw_ig    ig    vss 4f
cw_i0    icp0b vss 3f
cw_i1    icp1b vss 3f
cw_i2    icp2b vss 3f
cw_i3    icp3b vss 3f
cw_i4    icp4b vss 3f
cw_i5    icp5b vss 3f
cw_g0    g0    vss 6f
cw_g1    g1    vss 6f
cw_g2    g2    vss 8f
cw_g3    g3    vss 10f
cw_g4    g4    vss 14f
cw_g5    g5    vss 22f   $ 100 um over DACs A, B and D
cw_a0    a0    vss 3f
cw_a1    a1    vss 3f
cw_a2    a2    vss 4f
cw_a3    a3    vss 5f
cw_a4    a4    vss 7f
cw_a5    a5    vss 10f
cw_a6    a6    vss 3f
cw_pd    pd    vss 14f   $ 60 um, diode to source and quarter copy
cw_nu    nu    vss 8f
cw_nd    nd    vss 16f   $ 70 um over DAC D
cw_nbl   nbl   vss 6f
cw_nbd   nbd   vss 6f
cw_blb   bleed_enb vss 4f
cw_pab   pab   vss 4f
cw_dum   dum   vss 10f
cw_tn    tn    vss 3f
cw_da    da    vss 3f
cw_tp    tp    vss 3f
cw_db    db    vss 3f
cw_ct    ct    vss 2f
cw_ea    ea    vss 2f
cw_ec    ec    vss 2f
cw_ef    ef    vss 2f
cw_cu    cu    vss 2f
cw_eb    eb    vss 2f
cw_x     x     vss 3f
cw_gn    gn    vss 12f   $ 50 um to both NMOS switches
cw_gp    gp    vss 12f   $ 50 um to both PMOS switches
cw_fea   fea   vss 3f
cw_feo   feo   vss 3f
cw_gf    gf    vss 10f
cw_pf    pf    vss 10f
cw_pc    pc    vss 5f
cw_nc    nc    vss 5f
cw_tf    tf    vss 4f
cw_tq    tq    vss 4f
cw_fpa   fpa   vss 4f
cw_fpb   fpb   vss 4f
cw_fna   fna   vss 4f
cw_fnb   fnb   vss 4f
cw_fd    fd    vss 4f
cw_fx    fx    vss 8f
cw_fo    fo    vss 12f
cw_fz    fz    vss 3f
cw_gk    gk    vss 3f
cw_fs    fs    vss 8f
cw_gs    gs    vss 4f
cw_vctrl vctrl vss 10f   $ to the filter
cw_vg2   vg2   vss 10f   $ to R2
cw_vg3   vg3   vss 10f   $ to R3
cw_xfer  xfer  vss 4f
cw_xferb xferb vss 4f
cw_vc2   vc2   vss 10f   $ to C2
cw_k0    icp0  vss 5f    $ code and control lines from the logic
cw_k1    icp1  vss 5f
cw_k2    icp2  vss 5f
cw_k3    icp3  vss 5f
cw_k4    icp4  vss 5f
cw_k5    icp5  vss 5f
cw_ble   bleed_en vss 5f
cw_fe    force_en vss 5f
.ends cp
