* cp.sp: charge pump, 6-bit current, bleed, force buffer
* ==============================================================================

.subckt cp up upb dn dnb vctrl vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref
+ vdd vss

* ---- reference and gate lines ------------------------------------------------
* Icp = 12.5 uA x (code + 1). The code switches gate lines, never drains, so nothing sits in
* series with the outputs. The unit's drain sits under a wide-swing cascode at 0.2 to 0.4 V,
* the same as every DAC A unit's (pump-cascode-headroom.md).
xmref nr1 iref vss vss sg13_lv_nmos w=5u l=6u m=4        $ 4 units, 50 uA; Vgs near 0.45 V, so an off unit leaks a thousandth
xmrc  iref vc  nr1 vss sg13_lv_nmos w=12u l=1u m=4       $ cascode, DAC A's density
xvcd  vc   vc  vss vss sg13_lv_nmos w=2u l=4u            $ W/L 1/2 at 12.5 uA: vc 0.2 to 0.4 V above a cascode's Vgs
xvcp  vc   pb  vdd vdd sg13_lv_pmos w=10u l=1u           $ 12.5 uA
xcnb  iref vss cap_cmim w=10u l=10u                      $ 150 fF: gate line quiet against switching
xi0   icp0b icp0 vdd vss sg13g2_inv_1
xi1   icp1b icp1 vdd vss sg13g2_inv_1
xi2   icp2b icp2 vdd vss sg13g2_inv_1
xi3   icp3b icp3 vdd vss sg13g2_inv_1
xi4   icp4b icp4 vdd vss sg13g2_inv_1
xi5   icp5b icp5 vdd vss sg13g2_inv_1

* gate lines: pass or pull down
xs0   g0 icp0  iref vss sg13_lv_nmos w=2u l=0.13u        $ Vgs 0.75 V passes the 0.4 V gate level
xz0   g0 icp0b vss  vss sg13_lv_nmos w=1u l=0.13u
xs1   g1 icp1  iref vss sg13_lv_nmos w=2u l=0.13u
xz1   g1 icp1b vss  vss sg13_lv_nmos w=1u l=0.13u
xs2   g2 icp2  iref vss sg13_lv_nmos w=2u l=0.13u
xz2   g2 icp2b vss  vss sg13_lv_nmos w=1u l=0.13u
xs3   g3 icp3  iref vss sg13_lv_nmos w=2u l=0.13u
xz3   g3 icp3b vss  vss sg13_lv_nmos w=1u l=0.13u
xs4   g4 icp4  iref vss sg13_lv_nmos w=2u l=0.13u
xz4   g4 icp4b vss  vss sg13_lv_nmos w=1u l=0.13u
xs5   g5 icp5  iref vss sg13_lv_nmos w=2u l=0.13u
xz5   g5 icp5b vss  vss sg13_lv_nmos w=1u l=0.13u

* ---- DAC A: into the up source's diode ---------------------------------------
xa6   a6 iref vss vss sg13_lv_nmos w=5u l=6u m=1         $ always-on unit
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
xd6   nd iref vss vss sg13_lv_nmos w=5u l=6u m=1
xd0   nd g0   vss vss sg13_lv_nmos w=5u l=6u m=1
xd1   nd g1   vss vss sg13_lv_nmos w=5u l=6u m=2
xd2   nd g2   vss vss sg13_lv_nmos w=5u l=6u m=4
xd3   nd g3   vss vss sg13_lv_nmos w=5u l=6u m=8
xd4   nd g4   vss vss sg13_lv_nmos w=5u l=6u m=16
xd5   nd g5   vss vss sg13_lv_nmos w=5u l=6u m=32

* ---- DAC B: bleed, a quarter ----------------------------------------------
* A quarter of DAC A at every code, so the offset is Tref / 4 = 2 ns with ref leading. Each
* unit is one 29 um device; a 24 um one carried 17 % more than the stack of four 6 um units
* it replaced (pump-bleed-single-device.md).
xb6   nbl iref vss vss sg13_lv_nmos w=5u l=29u m=1
xb0   nbl g0   vss vss sg13_lv_nmos w=5u l=29u m=1
xb1   nbl g1   vss vss sg13_lv_nmos w=5u l=29u m=2
xb2   nbl g2   vss vss sg13_lv_nmos w=5u l=29u m=4
xb3   nbl g3   vss vss sg13_lv_nmos w=5u l=29u m=8
xb4   nbl g4   vss vss sg13_lv_nmos w=5u l=29u m=16
xb5   nbl g5   vss vss sg13_lv_nmos w=5u l=29u m=32
xibl  bleed_enb bleed_en vdd vss sg13g2_inv_1
xmbl  vctrl bleed_en nbl vss sg13_lv_nmos w=10u l=0.13u  $ tens of mV at 200 uA
xmpab pab pd vdd vdd sg13_lv_pmos w=10u l=2u m=12        $ quarter copy of the up source into dum
xmpas dum bleed_enb pab vdd sg13_lv_pmos w=10u l=0.13u ng=2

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
xnt   tn  iref vss vss sg13_lv_nmos w=5u l=6u m=2        $ 25 uA
xn1   da  vctrl tn vss sg13_lv_nmos w=4u l=0.5u
xn2   dum dum   tn vss sg13_lv_nmos w=4u l=0.5u
xnla  da  da  vdd vdd  sg13_lv_pmos w=4u l=1u
xnlb  dum da  vdd vdd  sg13_lv_pmos w=4u l=1u
xpb0  pb  iref vss vss sg13_lv_nmos w=5u l=6u m=2        $ 25 uA into the PMOS bias diode
xpb1  pb  pb  vdd vdd  sg13_lv_pmos w=10u l=1u m=2
xpt   tp  pb  vdd vdd  sg13_lv_pmos w=10u l=1u m=2       $ 25 uA
xp1   db  vctrl tp vdd sg13_lv_pmos w=8u l=0.5u
xp2   dum dum   tp vdd sg13_lv_pmos w=8u l=0.5u
xpla  db  db  vss vss  sg13_lv_nmos w=2u l=1u
xplb  dum db  vss vss  sg13_lv_nmos w=2u l=1u

* ---- force buffer ------------------------------------------------------------
* One stage, so the filter's 155 pF behind the switches is its dominant pole at every load
* (a two-stage version rang, pump-force-buffer.md). It senses vctrl, so vctrl's switch is
* inside the loop and vc2's is not. At release the tail's turn-off lifts tf, which couples
* about 0.25 pC through xf2's gate into vctrl (pump-force-release.md).
xife  force_enb force_en vdd vss sg13g2_inv_1
xfs   gf  force_en  iref vss sg13_lv_nmos w=2u l=0.13u
xfz   gf  force_enb vss  vss sg13_lv_nmos w=1u l=0.13u
xft   tf  gf      vss vss sg13_lv_nmos w=5u l=6u m=80    $ 1 mA: gm sets the output resistance
xf1   fa  vforce  tf  vss sg13_lv_nmos w=10u l=0.3u m=48 $ 480 um, near weak inversion for gm / Id
xf2   fo  vctrl   tf  vss sg13_lv_nmos w=10u l=0.3u m=48
xfla  fa  fa      vdd vdd sg13_lv_pmos w=10u l=2u m=64   $ long for output resistance
xflb  fo  fa      vdd vdd sg13_lv_pmos w=10u l=2u m=64
xfn1  vctrl force_en  fo vss sg13_lv_nmos w=10u l=0.13u m=8
xfp1  vctrl force_enb fo vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=16
xfn2  vc2   force_en  fo vss sg13_lv_nmos w=10u l=0.13u m=32    $ outside the loop: four times vctrl's
xfp2  vc2   force_enb fo vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=64

* ---- estimated wire loads ----------------------------------------------------
cw_nr1   nr1   vss 4f
cw_vc    vc    vss 12f   $ 50 um, seven cascode gates
cw_pb    pb    vss 6f
cw_iref  iref  vss 16f   $ 70 um, gate line of every DAC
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
cw_nbl   nbl   vss 14f
cw_blb   bleed_enb vss 4f
cw_pab   pab   vss 4f
cw_dum   dum   vss 10f
cw_tn    tn    vss 3f
cw_da    da    vss 3f
cw_tp    tp    vss 3f
cw_db    db    vss 3f
cw_feb   force_enb vss 12f   $ 50 um to both PMOS switches
cw_gf    gf    vss 10f
cw_tf    tf    vss 12f
cw_fa    fa    vss 10f
cw_fo    fo    vss 12f
cw_vctrl vctrl vss 10f   $ to the filter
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
