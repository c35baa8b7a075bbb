* vco.sp: npn13G2 LC oscillator, 32 bands, staggered varactors
* ==============================================================================

.subckt vco outp outn vctrl b0 b1 b2 b3 b4 en vbias ibias vdd33 vss

* tank and cross-coupled pair
* Bases are AC-coupled from the opposite collector through a capacitive tap and held about
* 0.2 V below vdd33, so Vce stays within 0.4 to 1.4 V over the cycle.
xl     tp   tn   vdd33 vss coil                          $ 1.3 nH differential, Q 11
xq1    tp   bp   e     vss npn13G2 Nx=4                  $ whole 3.5 mA tail at the peak stays well under 4 x ICMAX
xq2    tn   bn   e     vss npn13G2 Nx=4
xct1   tn   bp   cap_cmim w=13u l=13u                    $ tap top, 0.26 pF
xct2   tp   bn   cap_cmim w=13u l=13u
xcb1   bp   vss  cap_cmim w=7u  l=7u                     $ tap bottom 75 fF: with the base's own 70 fF the tap is near 0.65
xcb2   bn   vss  cap_cmim w=7u  l=7u
xcfix  tp   tn   cap_cmim w=28u l=28u                    $ 1.2 pF across the tank: bands 0 to 31 span about 2.83 to 3.49 GHz
xrb1   bp   vbias vss rppd w=0.5u l=9.5u                 $ 5 kOhm: far above the tap's 120 Ohm, 25 mV at 5 uA base current
xrb2   bn   vbias vss rppd w=0.5u l=9.5u

* base bias
* vbias is a probe port only and stays unconnected in the loop. It is made here from vdd33,
* independent of the bias block, so it holds with en low and at power-up.
xrv1   vdd33 vbias vss rppd w=1u   l=20u                 $ 5.3 kOhm, 28 uA
xrv2   vbias vss   vss rppd w=0.5u l=213u                $ 111 kOhm: vbias = 0.955 vdd33, Vce 0.6 to 1.25 V at every corner
xcv    vbias vdd33 cap_cmim w=30u l=30u                  $ 1.4 pF: vbias follows vdd33 at RF

* tail
* ibias takes 50 uA sourced by the bias block.
xmd    ibias ibias vss vss sg13_hv_nmos w=2u l=1u        $ reference diode, L = 1 um for mirror accuracy
xrf    ibias gt    vss rppd w=0.5u l=95u                 $ 50 kOhm: with xcf a 1.6 MHz pole on the reference's noise
xcf    gt    vss   cap_cmim w=36u l=36u                  $ 2 pF
xmt    e     gt    vss vss sg13_hv_nmos w=2u l=1u m=70   $ tail 3.5 mA, 70 units of the diode
xmoff  gt    enb   vss vss sg13_hv_nmos w=1u l=0.45u     $ en low: tail and replica off

* enable level shift
xmen   enb   en    vss   vss   sg13_hv_nmos w=1u   l=0.45u   $ en high (1.14 V min) overrides the pull-up
xpen   enb   vss   vdd33 vdd33 sg13_hv_pmos w=0.3u l=4u      $ weak pull-up, a few uA

* output coupling and replica bias
* outp and outn sit at the CML common mode, vdd33 - 0.15 V, set by a replica of a CML load
* carrying the half-tail current, not at the tank's own level. outp - outn is in phase with
* tp - tn.
xmr    vrep  gt    vss   vss sg13_hv_nmos w=2u l=1u      $ replica current 50 uA, one diode unit
xrr    vdd33 vrep  vss   rppd w=1u   l=9.5u              $ 2.5 kOhm: 0.125 V, 0.15 V with the loads' base current in xro
xcr    vrep  vss   cap_cmim w=20u l=20u                  $ 0.6 pF: replica level held at RF
xco1   tp    outp  cap_cmim w=10u l=10u                  $ 0.15 pF: 0.4 to 0.5 V differential peak at cell 1 and the buffer
xco2   tn    outn  cap_cmim w=10u l=10u
xro1   outp  vrep  vss   rppd w=0.5u l=3.8u              $ 2 kOhm: 14 uA of base current drops 28 mV
xro2   outn  vrep  vss   rppd w=0.5u l=3.8u

* varactors
xtune  tp    tn    vctrl vdd33 vss vco_tune

* band bank
* Bit k switches 2^k units of 65 fF a side. A unit is in when its bit is 0, so a higher code
* gives a higher frequency. Switches run with rfmode=0.
* An out unit's nodes rest at 0 V, as an in unit's do, so a band step moves no bias through
* the 20 kOhm unit resistors.

xln0   nb0   b0    vss   vss   sg13_hv_nmos w=4u   l=0.45u         $ level shift: wide, as its gate sees only the 1.2 V bit
xlp0   nb0   vss   vdd33 vdd33 sg13_hv_pmos w=0.5u l=1u          $ pull-up: nb rises in about 2 ns (bit 4)
xip0   sb0   nb0   vdd33 vdd33 sg13_hv_pmos w=2u   l=0.45u m=1   $ sb = b at vdd33 level
xin0   sb0   nb0   vss   vss   sg13_hv_nmos w=1u   l=0.45u m=1
xgp0   g0    sb0   vdd33 vdd33 sg13_hv_pmos w=2u   l=0.45u m=1   $ gate driver, one 2u/1u inverter a switch
xgn0   g0    sb0   vss   vss   sg13_hv_nmos w=1u   l=0.45u m=1
xbp0   tp    xp0   cap_cmim w=6.5u l=6.5u m=1            $ 65 fF unit
xbn0   tn    xn0   cap_cmim w=6.5u l=6.5u m=1
xsw0   xp0   g0    xn0   vss   sg13_hv_nmos w=40u l=0.45u ng=8 m=1   $ 36 Ohm on, unit Q about 45
xrsp0  xp0   vss   vss   rppd w=0.5u l=38u m=1              $ 20 kOhm: DC path only, far above the unit's reactance
xrsn0  xn0   vss   vss   rppd w=0.5u l=38u m=1

xln1   nb1   b1    vss   vss   sg13_hv_nmos w=4u   l=0.45u
xlp1   nb1   vss   vdd33 vdd33 sg13_hv_pmos w=0.5u l=1u
xip1   sb1   nb1   vdd33 vdd33 sg13_hv_pmos w=2u   l=0.45u m=1
xin1   sb1   nb1   vss   vss   sg13_hv_nmos w=1u   l=0.45u m=1
xgp1   g1    sb1   vdd33 vdd33 sg13_hv_pmos w=2u   l=0.45u m=2
xgn1   g1    sb1   vss   vss   sg13_hv_nmos w=1u   l=0.45u m=2
xbp1   tp    xp1   cap_cmim w=6.5u l=6.5u m=2
xbn1   tn    xn1   cap_cmim w=6.5u l=6.5u m=2
xsw1   xp1   g1    xn1   vss   sg13_hv_nmos w=40u l=0.45u ng=8 m=2
xrsp1  xp1   vss   vss   rppd w=0.5u l=38u m=2
xrsn1  xn1   vss   vss   rppd w=0.5u l=38u m=2

xln2   nb2   b2    vss   vss   sg13_hv_nmos w=4u   l=0.45u
xlp2   nb2   vss   vdd33 vdd33 sg13_hv_pmos w=0.5u l=1u
xip2   sb2   nb2   vdd33 vdd33 sg13_hv_pmos w=2u   l=0.45u m=1
xin2   sb2   nb2   vss   vss   sg13_hv_nmos w=1u   l=0.45u m=1
xgp2   g2    sb2   vdd33 vdd33 sg13_hv_pmos w=2u   l=0.45u m=4
xgn2   g2    sb2   vss   vss   sg13_hv_nmos w=1u   l=0.45u m=4
xbp2   tp    xp2   cap_cmim w=6.5u l=6.5u m=4
xbn2   tn    xn2   cap_cmim w=6.5u l=6.5u m=4
xsw2   xp2   g2    xn2   vss   sg13_hv_nmos w=40u l=0.45u ng=8 m=4
xrsp2  xp2   vss   vss   rppd w=0.5u l=38u m=4
xrsn2  xn2   vss   vss   rppd w=0.5u l=38u m=4

xln3   nb3   b3    vss   vss   sg13_hv_nmos w=4u   l=0.45u
xlp3   nb3   vss   vdd33 vdd33 sg13_hv_pmos w=0.5u l=1u
xip3   sb3   nb3   vdd33 vdd33 sg13_hv_pmos w=2u   l=0.45u m=2
xin3   sb3   nb3   vss   vss   sg13_hv_nmos w=1u   l=0.45u m=2
xgp3   g3    sb3   vdd33 vdd33 sg13_hv_pmos w=2u   l=0.45u m=8
xgn3   g3    sb3   vss   vss   sg13_hv_nmos w=1u   l=0.45u m=8
xbp3   tp    xp3   cap_cmim w=6.5u l=6.5u m=8
xbn3   tn    xn3   cap_cmim w=6.5u l=6.5u m=8
xsw3   xp3   g3    xn3   vss   sg13_hv_nmos w=40u l=0.45u ng=8 m=8
xrsp3  xp3   vss   vss   rppd w=0.5u l=38u m=8
xrsn3  xn3   vss   vss   rppd w=0.5u l=38u m=8

xln4   nb4   b4    vss   vss   sg13_hv_nmos w=4u   l=0.45u
xlp4   nb4   vss   vdd33 vdd33 sg13_hv_pmos w=0.5u l=1u
xip4   sb4   nb4   vdd33 vdd33 sg13_hv_pmos w=2u   l=0.45u m=4
xin4   sb4   nb4   vss   vss   sg13_hv_nmos w=1u   l=0.45u m=4
xgp4   g4    sb4   vdd33 vdd33 sg13_hv_pmos w=2u   l=0.45u m=16
xgn4   g4    sb4   vss   vss   sg13_hv_nmos w=1u   l=0.45u m=16
xbp4   tp    xp4   cap_cmim w=6.5u l=6.5u m=16
xbn4   tn    xn4   cap_cmim w=6.5u l=6.5u m=16
xsw4   xp4   g4    xn4   vss   sg13_hv_nmos w=40u l=0.45u ng=8 m=16
xrsp4  xp4   vss   vss   rppd w=0.5u l=38u m=16
xrsn4  xn4   vss   vss   rppd w=0.5u l=38u m=16

* estimated wire loads
* 2 fF plus 0.2 fF/um of the length beside each. A bank unit's own node is 5 um (3 fF), so
* xp and xn carry 3 fF a unit. A switch gate line runs 8 um a unit.
cwtp   tp    vss   12f                                   $ tank bus, 50 um
cwtn   tn    vss   12f
cwop   outp  vss   8f                                    $ to cell 1 and the buffer, 30 um
cwon   outn  vss   8f
cwbp   bp    vss   6f                                    $ 20 um
cwbn   bn    vss   6f
cwe    e     vss   4f                                    $ 10 um
cwvb   vbias vss   8f                                    $ 30 um
cwgt   gt    vss   14f                                   $ across the tail array and replica, 60 um
cwen   enb   vss   4f                                    $ 10 um
cwrep  vrep  vss   6f                                    $ 20 um
cwnb0  nb0   vss   3f
cwsb0  sb0   vss   2.4f
cwg0   g0    vss   3.6f
cwxp0  xp0   vss   3f m=1
cwxn0  xn0   vss   3f m=1
cwnb1  nb1   vss   3f
cwsb1  sb1   vss   2.8f
cwg1   g1    vss   5.2f
cwxp1  xp1   vss   3f m=2
cwxn1  xn1   vss   3f m=2
cwnb2  nb2   vss   3f
cwsb2  sb2   vss   3.6f
cwg2   g2    vss   8.4f
cwxp2  xp2   vss   3f m=4
cwxn2  xn2   vss   3f m=4
cwnb3  nb3   vss   3f
cwsb3  sb3   vss   5.2f
cwg3   g3    vss   14.8f
cwxp3  xp3   vss   3f m=8
cwxn3  xn3   vss   3f m=8
cwnb4  nb4   vss   3f
cwsb4  sb4   vss   8.4f
cwg4   g4    vss   27.6f
cwxp4  xp4   vss   3f m=16
cwxn4  xn4   vss   3f m=16
.ends vco

.subckt vco_tune tp tn vctrl vdd33 vss

* gate-bias ladder
* The taps sit on a ladder over a diode-connected hv NMOS, which tracks the varactors' Vth. A
* slice's capacitance falls over about 0.3 V of vctrl centred near (tap - 0.75 V) at tt. The
* centres, 0.15 to 1.05 V in 0.18 V steps, reach past both ends of the 0.35 to 0.85 V window,
* so the slope in the window stays flat as the curve moves over corners and temperature.
xmvd   nv0   nv0   vss   vss sg13_hv_nmos w=10u l=1u m=10   $ Vth reference, near threshold at 250 uA
xrl1   nv1   nv0   vss   rppd w=2u l=1.9u                   $ 260 Ohm: tap 1 at 0.90 V, slice 1 centred near 0.15 V
xrl2   nv2   nv1   vss   rppd w=2u l=5.5u                   $ 730 Ohm: 0.18 V a step
xrl3   nv3   nv2   vss   rppd w=2u l=5.5u
xrl4   nv4   nv3   vss   rppd w=2u l=5.5u
xrl5   nv5   nv4   vss   rppd w=2u l=5.5u
xrl6   nv6   nv5   vss   rppd w=2u l=5.5u                   $ tap 6 at 1.80 V, slice 6 centred near 1.05 V
xrlf   vdd33 nv6   vss   rppd w=1u l=23u                    $ 6 kOhm, 250 uA: taps under 1.5 kOhm against the gates' charge
xcl    nv6   vss   cap_cmim w=20u l=20u                     $ 0.6 pF

* slices, sources and drains on vctrl
* Each slice is AC-coupled to the tank through 0.3 pF, about 3.5 times its largest
* capacitance, and biased from its tap through 10 kOhm (60 times the coupler's reactance,
* 3.5 ns to settle). L = 1 um for the Cmax/Cmin ratio gives 55 fF of C-V swing a slice.
xccp1  tp    gp1   cap_cmim w=14u l=14u
xvp1   vctrl gp1   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgp1  gp1   nv1   vss   rppd w=0.5u l=19u
xccn1  tn    gn1   cap_cmim w=14u l=14u
xvn1   vctrl gn1   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgn1  gn1   nv1   vss   rppd w=0.5u l=19u

xccp2  tp    gp2   cap_cmim w=14u l=14u
xvp2   vctrl gp2   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgp2  gp2   nv2   vss   rppd w=0.5u l=19u
xccn2  tn    gn2   cap_cmim w=14u l=14u
xvn2   vctrl gn2   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgn2  gn2   nv2   vss   rppd w=0.5u l=19u

xccp3  tp    gp3   cap_cmim w=14u l=14u
xvp3   vctrl gp3   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgp3  gp3   nv3   vss   rppd w=0.5u l=19u
xccn3  tn    gn3   cap_cmim w=14u l=14u
xvn3   vctrl gn3   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgn3  gn3   nv3   vss   rppd w=0.5u l=19u

xccp4  tp    gp4   cap_cmim w=14u l=14u
xvp4   vctrl gp4   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgp4  gp4   nv4   vss   rppd w=0.5u l=19u
xccn4  tn    gn4   cap_cmim w=14u l=14u
xvn4   vctrl gn4   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgn4  gn4   nv4   vss   rppd w=0.5u l=19u

xccp5  tp    gp5   cap_cmim w=14u l=14u
xvp5   vctrl gp5   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgp5  gp5   nv5   vss   rppd w=0.5u l=19u
xccn5  tn    gn5   cap_cmim w=14u l=14u
xvn5   vctrl gn5   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgn5  gn5   nv5   vss   rppd w=0.5u l=19u

xccp6  tp    gp6   cap_cmim w=14u l=14u
xvp6   vctrl gp6   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgp6  gp6   nv6   vss   rppd w=0.5u l=19u
xccn6  tn    gn6   cap_cmim w=14u l=14u
xvn6   vctrl gn6   vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1
xrgn6  gn6   nv6   vss   rppd w=0.5u l=19u

* estimated wire loads
* 2 fF plus 0.2 fF/um: 10 um for each tap and gate, 40 um for the vctrl spine.
cwv    vctrl vss   10f
cwnv0  nv0   vss   4f
cwnv1  nv1   vss   4f
cwnv2  nv2   vss   4f
cwnv3  nv3   vss   4f
cwnv4  nv4   vss   4f
cwnv5  nv5   vss   4f
cwnv6  nv6   vss   4f
cwgp1  gp1   vss   4f
cwgn1  gn1   vss   4f
cwgp2  gp2   vss   4f
cwgn2  gn2   vss   4f
cwgp3  gp3   vss   4f
cwgn3  gn3   vss   4f
cwgp4  gp4   vss   4f
cwgn4  gn4   vss   4f
cwgp5  gp5   vss   4f
cwgn5  gn5   vss   4f
cwgp6  gp6   vss   4f
cwgn6  gn6   vss   4f
.ends vco_tune
