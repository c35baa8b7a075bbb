* Epicycle-Tx charge pump: current steering at 1.2 V, 6-bit current, bleed, dummy, force buffer.
*
* iref: 50 uA from the bias block (Vref/R3 over rppd, so Icp x R2 holds) into a reference of
* four unit NMOS (12.5 uA each, W/L 5u/6u: Vgs near 0.45 V, so an off unit leaks about a
* thousandth of an on one at 125 C) under a wide-swing cascode; the unit's gate is the gate
* line iref. DAC A's units sit under cascodes of the same density, so their drains match the
* reference's and the up current, which sets the loop gain, follows iref x (code+1)/4 within
* 2 % at tt, slow and fast (within 3 % over -40 to 125 C at each; decks of the pump alone).
* The code switches gate lines, not drains, so nothing sits in series with the outputs.
*   Icp = 12.5 uA x (code + 1): one unit always on, bit k adds 2^k units.
* Three copies of the DAC share the gate lines: A feeds the PMOS diode xmpd whose copy xmpu is
* the up source; D is the down sink; B is the bleed, each unit a series stack of four units
* (a quarter of the current: offset Tref/4 = 2 ns at every code, ref leads).
* Steering: the up and down currents always flow; up/upb and dn/dnb steer them to vctrl or to
* the dummy node dum, which the unity-gain buffer (complementary input pairs, so that one pair
* conducts at either end of the window) holds at vctrl. With the bleed on, the up source lands
* on dum except during its pulse: a PMOS quarter copy (xmpab) returns that average to dum,
* so the buffer only corrects ripple.
* Force (force_en high): a 5-transistor amplifier at 1 mA in unity gain, sensing vctrl, drives
* vctrl and C2's top plate vc2 to vforce through wide switches (see its section for Rout).
* Window (R7): the up source has about 1.14 - 0.85 - 0.03 = 0.26 V at the slow corner's top of
* the window, in weak inversion; the down sink and its switch have 0.35 V at the bottom. The
* pump bench sweeps both over 0.25 to 0.95 V at -40, 27 and 125 C.

.subckt cp up upb dn dnb vctrl vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref
+ vdd vss
* ---- reference and gate lines --------------------------------------------------------------
* wide-swing cascode reference: the unit's gate is the gate line (iref), its drain nr1 sits at
* vc - Vgs(cascode), 0.2 to 0.4 V, as every DAC A unit's drain does under its own cascode; so
* DAC A copies exactly and needs only about 0.3 V at pd (the PMOS diode's drain)
xmref nr1 iref vss vss sg13_lv_nmos w=5u l=6u m=4 $ reference: 4 units, 50 uA
xmrc iref vc nr1 vss sg13_lv_nmos w=12u l=1u m=4 $ its cascode, same density as DAC A's
xvcd vc vc vss vss sg13_lv_nmos w=2u l=4u $ cascode bias: W/L 1/2 at 12.5 uA puts vc 0.2 to 0.4 V above a cascode's Vgs
xvcp vc pb vdd vdd sg13_lv_pmos w=10u l=1u m=1 $ 12.5 uA into it, half the PMOS bias diode's current
xcnb iref vss cap_cmim w=10u l=10u $ 150 fF: keeps the gate line quiet against switching
xi0 icp0b icp0 vdd vss sg13g2_inv_1 $ complement of bit 0 for its pull-down
xi1 icp1b icp1 vdd vss sg13g2_inv_1 $ bit 1
xi2 icp2b icp2 vdd vss sg13g2_inv_1 $ bit 2
xi3 icp3b icp3 vdd vss sg13g2_inv_1 $ bit 3
xi4 icp4b icp4 vdd vss sg13g2_inv_1 $ bit 4
xi5 icp5b icp5 vdd vss sg13g2_inv_1 $ bit 5
* bit k's cascode gate ck in DAC A follows the bit too: an off unit under an on cascode leaks
* 0.14 uA at 125 C (4 % of Icp at code 14); with both off the stack leaks nothing that counts
xk0 c0 icp0 vc vss sg13_lv_nmos w=2u l=0.13u $ cascode gate to vc, bit 0
xy0 c0 icp0b vss vss sg13_lv_nmos w=1u l=0.13u $ cascode gate off, bit 0
xk1 c1 icp1 vc vss sg13_lv_nmos w=2u l=0.13u $ bit 1
xy1 c1 icp1b vss vss sg13_lv_nmos w=1u l=0.13u $ bit 1
xk2 c2 icp2 vc vss sg13_lv_nmos w=2u l=0.13u $ bit 2
xy2 c2 icp2b vss vss sg13_lv_nmos w=1u l=0.13u $ bit 2
xk3 c3 icp3 vc vss sg13_lv_nmos w=2u l=0.13u $ bit 3
xy3 c3 icp3b vss vss sg13_lv_nmos w=1u l=0.13u $ bit 3
xk4 c4 icp4 vc vss sg13_lv_nmos w=2u l=0.13u $ bit 4
xy4 c4 icp4b vss vss sg13_lv_nmos w=1u l=0.13u $ bit 4
xk5 c5 icp5 vc vss sg13_lv_nmos w=2u l=0.13u $ bit 5
xy5 c5 icp5b vss vss sg13_lv_nmos w=1u l=0.13u $ bit 5
xs0 g0 icp0 iref vss sg13_lv_nmos w=2u l=0.13u $ pass: Vgs 0.75 V passes the 0.4 V gate level
xz0 g0 icp0b vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down: bit off
xs1 g1 icp1 iref vss sg13_lv_nmos w=2u l=0.13u $ pass, bit 1
xz1 g1 icp1b vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down, bit 1
xs2 g2 icp2 iref vss sg13_lv_nmos w=2u l=0.13u $ pass, bit 2
xz2 g2 icp2b vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down, bit 2
xs3 g3 icp3 iref vss sg13_lv_nmos w=2u l=0.13u $ pass, bit 3
xz3 g3 icp3b vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down, bit 3
xs4 g4 icp4 iref vss sg13_lv_nmos w=2u l=0.13u $ pass, bit 4
xz4 g4 icp4b vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down, bit 4
xs5 g5 icp5 iref vss sg13_lv_nmos w=2u l=0.13u $ pass, bit 5
xz5 g5 icp5b vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down, bit 5
* ---- DAC A: into the PMOS diode (up source's reference) ---------------------------------------
xa6 a6 iref vss vss sg13_lv_nmos w=5u l=6u m=1 $ the always-on unit (code + 1)
xc6 pd vc a6 vss sg13_lv_nmos w=12u l=1u m=1 $ its cascode: Vds of the unit = that of xmref
xa0 a0 g0 vss vss sg13_lv_nmos w=5u l=6u m=1 $ bit 0: 1 unit
xc0 pd c0 a0 vss sg13_lv_nmos w=12u l=1u m=1 $ cascode, same density as xmrc
xa1 a1 g1 vss vss sg13_lv_nmos w=5u l=6u m=2 $ bit 1: 2 units
xc1 pd c1 a1 vss sg13_lv_nmos w=12u l=1u m=2 $ cascode
xa2 a2 g2 vss vss sg13_lv_nmos w=5u l=6u m=4 $ bit 2: 4 units
xc2 pd c2 a2 vss sg13_lv_nmos w=12u l=1u m=4 $ cascode
xa3 a3 g3 vss vss sg13_lv_nmos w=5u l=6u m=8 $ bit 3: 8 units
xc3 pd c3 a3 vss sg13_lv_nmos w=12u l=1u m=8 $ cascode
xa4 a4 g4 vss vss sg13_lv_nmos w=5u l=6u m=16 $ bit 4: 16 units
xc4 pd c4 a4 vss sg13_lv_nmos w=12u l=1u m=16 $ cascode
xa5 a5 g5 vss vss sg13_lv_nmos w=5u l=6u m=32 $ bit 5: 32 units
xc5 pd c5 a5 vss sg13_lv_nmos w=12u l=1u m=32 $ cascode
xmpd pd pd vdd vdd sg13_lv_pmos w=10u l=2u m=48 $ diode: Vsg about 0.5 V at 190 uA; L = 2 um: Iup within 1.5 % of (code+1) x 12.5 uA at tt, slow, fast
xmpu nu pd vdd vdd sg13_lv_pmos w=10u l=2u m=48 $ up source, 1:1 copy of the diode
* ---- DAC D: down sink ---------------------------------------------------------------------
xd6 nd iref vss vss sg13_lv_nmos w=5u l=6u m=1 $ always-on unit
xd0 nd g0 vss vss sg13_lv_nmos w=5u l=6u m=1 $ bit 0
xd1 nd g1 vss vss sg13_lv_nmos w=5u l=6u m=2 $ bit 1
xd2 nd g2 vss vss sg13_lv_nmos w=5u l=6u m=4 $ bit 2
xd3 nd g3 vss vss sg13_lv_nmos w=5u l=6u m=8 $ bit 3
xd4 nd g4 vss vss sg13_lv_nmos w=5u l=6u m=16 $ bit 4
xd5 nd g5 vss vss sg13_lv_nmos w=5u l=6u m=32 $ bit 5
* ---- DAC B: bleed, each unit a stack of four (a quarter) ---------------------------------------
xb6a nbl iref b6b vss sg13_lv_nmos w=5u l=6u m=1 $ always-on quarter unit, top of its stack
xb6b b6b iref b6c vss sg13_lv_nmos w=5u l=6u m=1 $ stack, second
xb6c b6c iref b6d vss sg13_lv_nmos w=5u l=6u m=1 $ stack, third
xb6d b6d iref vss vss sg13_lv_nmos w=5u l=6u m=1 $ stack, bottom
xb0a nbl g0 b0b vss sg13_lv_nmos w=5u l=6u m=1 $ bit 0 quarter: stack of four 1-unit devices
xb0b b0b g0 b0c vss sg13_lv_nmos w=5u l=6u m=1 $ stack
xb0c b0c g0 b0d vss sg13_lv_nmos w=5u l=6u m=1 $ stack
xb0d b0d g0 vss vss sg13_lv_nmos w=5u l=6u m=1 $ stack
xb1a nbl g1 b1b vss sg13_lv_nmos w=5u l=6u m=2 $ bit 1 quarter: stack of four 2-unit devices
xb1b b1b g1 b1c vss sg13_lv_nmos w=5u l=6u m=2 $ stack
xb1c b1c g1 b1d vss sg13_lv_nmos w=5u l=6u m=2 $ stack
xb1d b1d g1 vss vss sg13_lv_nmos w=5u l=6u m=2 $ stack
xb2a nbl g2 b2b vss sg13_lv_nmos w=5u l=6u m=4 $ bit 2 quarter: stack of four 4-unit devices
xb2b b2b g2 b2c vss sg13_lv_nmos w=5u l=6u m=4 $ stack
xb2c b2c g2 b2d vss sg13_lv_nmos w=5u l=6u m=4 $ stack
xb2d b2d g2 vss vss sg13_lv_nmos w=5u l=6u m=4 $ stack
xb3a nbl g3 b3b vss sg13_lv_nmos w=5u l=6u m=8 $ bit 3 quarter: stack of four 8-unit devices
xb3b b3b g3 b3c vss sg13_lv_nmos w=5u l=6u m=8 $ stack
xb3c b3c g3 b3d vss sg13_lv_nmos w=5u l=6u m=8 $ stack
xb3d b3d g3 vss vss sg13_lv_nmos w=5u l=6u m=8 $ stack
xb4a nbl g4 b4b vss sg13_lv_nmos w=5u l=6u m=16 $ bit 4 quarter: stack of four 16-unit devices
xb4b b4b g4 b4c vss sg13_lv_nmos w=5u l=6u m=16 $ stack
xb4c b4c g4 b4d vss sg13_lv_nmos w=5u l=6u m=16 $ stack
xb4d b4d g4 vss vss sg13_lv_nmos w=5u l=6u m=16 $ stack
xb5a nbl g5 b5b vss sg13_lv_nmos w=5u l=6u m=32 $ bit 5 quarter: stack of four 32-unit devices
xb5b b5b g5 b5c vss sg13_lv_nmos w=5u l=6u m=32 $ stack
xb5c b5c g5 b5d vss sg13_lv_nmos w=5u l=6u m=32 $ stack
xb5d b5d g5 vss vss sg13_lv_nmos w=5u l=6u m=32 $ stack
xibl bleed_enb bleed_en vdd vss sg13g2_inv_1 $ complement of bleed_en
xmbl vctrl bleed_en nbl vss sg13_lv_nmos w=10u l=0.13u $ bleed switch: tens of mV at 200 uA
xmpab pab pd vdd vdd sg13_lv_pmos w=10u l=2u m=12 $ quarter copy of the up source into dum
xmpas dum bleed_enb pab vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ on with the bleed
* ---- steering switches ----------------------------------------------------------------
* the two PMOS share an n-well tied to their source nu: no body effect, half the drop
xsu1 vctrl upb nu nu sg13_lv_pmos w=40u l=0.13u ng=8 $ up to vctrl
xsu2 dum up nu nu sg13_lv_pmos w=40u l=0.13u ng=8 $ up to the dummy
xsd1 vctrl dn nd vss sg13_lv_nmos w=20u l=0.13u $ down from vctrl
xsd2 dum dnb nd vss sg13_lv_nmos w=20u l=0.13u $ down from the dummy
* ---- dummy buffer: complementary 5-transistor amplifiers, outputs tied at dum -------------------
xcd dum vss cap_cmim w=80u l=80u $ 9.6 pF: holds dum within about 40 mV through a 2 ns up pulse
xnt tn iref vss vss sg13_lv_nmos w=5u l=6u m=2 $ NMOS pair's tail: 2 units, 25 uA
xn1 da vctrl tn vss sg13_lv_nmos w=4u l=0.5u $ + input, NMOS pair
xn2 dum dum tn vss sg13_lv_nmos w=4u l=0.5u $ - input, NMOS pair (output side)
xnla da da vdd vdd sg13_lv_pmos w=4u l=1u $ mirror diode
xnlb dum da vdd vdd sg13_lv_pmos w=4u l=1u $ mirror output
xpb0 pb iref vss vss sg13_lv_nmos w=5u l=6u m=2 $ 25 uA into the PMOS bias diode
xpb1 pb pb vdd vdd sg13_lv_pmos w=10u l=1u m=2 $ PMOS bias diode
xpt tp pb vdd vdd sg13_lv_pmos w=10u l=1u m=2 $ PMOS pair's tail: 25 uA
xp1 db vctrl tp vdd sg13_lv_pmos w=8u l=0.5u $ + input, PMOS pair
xp2 dum dum tp vdd sg13_lv_pmos w=8u l=0.5u $ - input, PMOS pair (output side)
xpla db db vss vss sg13_lv_nmos w=2u l=1u $ mirror diode
xplb dum db vss vss sg13_lv_nmos w=2u l=1u $ mirror output
* ---- force buffer: one-stage amplifier, 1 mA, unity gain sensed at vctrl ------------------------
* One stage, so the filter's capacitors (155 pF through the switches) make its dominant pole:
* stable at every load. It senses vctrl itself, so vctrl's switch is inside the loop; vc2's
* switch (twice as wide) is outside it. Output resistance (DC, +-20 uA at vforce 0.6 V): about
* 86 Ohm at vctrl and 130 Ohm at vc2 at tt, 111 and 178 Ohm at the slow corner.
xife force_enb force_en vdd vss sg13g2_inv_1 $ complement of force_en
xfs gf force_en iref vss sg13_lv_nmos w=2u l=0.13u $ tail gate to iref while forcing
xfz gf force_enb vss vss sg13_lv_nmos w=1u l=0.13u $ tail off otherwise
xft tf gf vss vss sg13_lv_nmos w=5u l=6u m=80 $ tail: 80 units, 1 mA (gm is what sets Rout)
xf1 fa vforce tf vss sg13_lv_nmos w=10u l=0.3u m=48 $ vforce input: 480 um, weak inversion for gm/Id
xf2 fo vctrl tf vss sg13_lv_nmos w=10u l=0.3u m=48 $ vctrl input, output side (unity gain)
xfla fa fa vdd vdd sg13_lv_pmos w=10u l=2u m=64 $ mirror diode, 0.5 mA; long for output resistance
xflb fo fa vdd vdd sg13_lv_pmos w=10u l=2u m=64 $ mirror output
xfn1 vctrl force_en fo vss sg13_lv_nmos w=10u l=0.13u m=8 $ switch to vctrl, NMOS half (inside the loop)
xfp1 vctrl force_enb fo vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=16 $ switch to vctrl, PMOS half
xfn2 vc2 force_en fo vss sg13_lv_nmos w=10u l=0.13u m=16 $ switch to vc2, NMOS half: outside the loop
xfp2 vc2 force_enb fo vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=32 $ switch to vc2, PMOS half
.ends cp
