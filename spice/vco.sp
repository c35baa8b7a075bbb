* vco: npn13G2 LC oscillator of Epicycle-Tx, 3.0625 to 3.1875 GHz at every corner
* (Epicycle-Tx architecture, section "Blocks, ports and budgets"; design review R1, R8,
* R12, R13). Supply vdd33 (3.3 V); b0..b4 and en are 1.2 V CMOS inputs.
*
* Ports:
*   outp outn  clock to cell 1 of the divider and to the buffer: the tank through MIM
*              coupling, biased at the CML common mode vdd33 - 0.15 V from a replica
*              (a CML load resistor carrying the CML half-tail current), not at the tank's
*              own level. outp - outn is in phase with the tank voltage tp - tn.
*   vctrl      control voltage, window 0.35 to 0.85 V; frequency rises with vctrl.
*   b0..b4     band code, b0 the LSB; band code up = frequency up (a 1 removes bank
*              capacitance). 32 bands of about 0.65 %.
*   en         1.2 V CMOS enable; low turns the tail and the output-bias replica off.
*   vbias      the cross-coupled pair's base-bias node, made inside from vdd33 by a
*              divider (independent of the bias block, so it holds with en low and at
*              power-up). A probe port only: leave it unconnected in the loop.
*   ibias      50 uA sourced into this pin by the bias block (a diode-connected hv NMOS).
*   vdd33 vss  supplies.
*
* Core: tail current 3.5 mA (70 x the 50 uA reference); tank 1.3 nH differential coil with
* its centre tap at vdd33. Bases AC-coupled from the opposite collector through a
* capacitive tap and DC-biased from vbias about 0.2 V below vdd33, so Vce stays within
* 0.4 to 1.4 V over the cycle.
.subckt vco outp outn vctrl b0 b1 b2 b3 b4 en vbias ibias vdd33 vss

*---- tank and cross-coupled pair ------------------------------------------------------
xl tp tn vdd33 vss coil                                   $ 1.3 nH differential, Q 11
xq1 tp bp e vss npn13G2 Nx=4                              $ Nx=4: the whole 3.5 mA tail at the peak stays well under 4 x ICMAX
xq2 tn bn e vss npn13G2 Nx=4                              $ the pair's other side, same size
xct1 tn bp cap_cmim w=13u l=13u                           $ tap top: 0.26 pF from the opposite collector
xct2 tp bn cap_cmim w=13u l=13u                           $ same, other side
xcb1 bp vss cap_cmim w=7u l=7u                            $ tap bottom, 75 fF: with the base's own (about 70 fF, estimated) sets the tap near 0.65
xcb2 bn vss cap_cmim w=7u l=7u                            $ same, other side
xcfix tp tn cap_cmim w=28u l=28u                          $ 1.2 pF across the tank (2.4 pF a side): centres the 32 bands on 3.125 GHz
xrb1 bp vbias vss rppd w=0.5u l=9.5u                      $ 5 kOhm base feed: far above the tap's 120 Ohm reactance, 25 mV drop at 5 uA base current
xrb2 bn vbias vss rppd w=0.5u l=9.5u                      $ same, other side

*---- base bias: vbias = vdd33 x 0.955 less the pair's base current, about vdd33 - 0.2 V ---
xrv1 vdd33 vbias vss rppd w=1u l=20u                      $ 5.3 kOhm top of the divider, 28 uA
xrv2 vbias vss vss rppd w=0.5u l=213u                     $ 111 kOhm bottom: vbias tracks vdd33; Vce 0.6 to 1.25 V over the cycle at every corner
xcv vbias vdd33 cap_cmim w=30u l=30u                      $ 1.4 pF: holds vbias to vdd33 at RF

*---- tail: 70 x the bias block's 50 uA -----------------------------------------------
xmd ibias ibias vss vss sg13_hv_nmos w=2u l=1u            $ diode for the 50 uA reference; L = 1 um for mirror accuracy
xrf ibias gt vss rppd w=0.5u l=95u                        $ 50 kOhm: with xcf a 1.6 MHz pole on the reference's noise
xcf gt vss cap_cmim w=36u l=36u                           $ 2 pF of that filter
xmt e gt vss vss sg13_hv_nmos w=2u l=1u m=70              $ tail 3.5 mA: 70 units of the diode
xmoff gt enb vss vss sg13_hv_nmos w=1u l=0.45u            $ en low: pulls the mirror gates to vss (tail and replica off)

*---- enable level shift (vdd33 side only) --------------------------------------------
xmen enb en vss vss sg13_hv_nmos w=1u l=0.45u             $ en high (1.14 V min) pulls enb low against the weak pull-up
xpen enb vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=4u         $ weak always-on pull-up (a few uA): enb = vdd33 when en is low

*---- output coupling and replica bias (R13) ------------------------------------------
xmr vrep gt vss vss sg13_hv_nmos w=2u l=1u                $ replica current 50 uA, one unit of the diode
xrr vdd33 vrep vss rppd w=1u l=9.5u                       $ 2.5 kOhm: 50 uA x 2.5 k = 0.125 V; with the loads' base current in xro: vdd33 - 0.15 V
xcr vrep vss cap_cmim w=20u l=20u                         $ 0.6 pF: holds the replica level at RF
xco1 tp outp cap_cmim w=10u l=10u                         $ 0.15 pF coupling to cell 1 and the buffer: 0.4 to 0.5 V differential peak there
xco2 tn outn cap_cmim w=10u l=10u                         $ same, other side
xro1 outp vrep vss rppd w=0.5u l=3.8u                     $ 2 kOhm bias feed from the replica: 14 uA of base current (buffer, cell 1) drops 28 mV
xro2 outn vrep vss rppd w=0.5u l=3.8u                     $ same, other side

*---- varactors: six staggered slices a side, sources and drains on vctrl (R8) ---------
* Gate-bias taps on a ladder over a diode-connected hv NMOS (tracks the varactors' Vth). A
* slice's capacitance falls over about 0.3 V of vctrl centred near (tap - 0.75 V) at tt; the
* centres, 0.15 to 1.05 V in 0.18 V steps, reach past both ends of the 0.35 to 0.85 V window
* so that a shift of the curve over corners and temperature keeps the window's slope flat.
xmvd nv0 nv0 vss vss sg13_hv_nmos w=10u l=1u m=10         $ Vth reference for the slices' gate bias, near threshold at 250 uA (10 units of 25 uA)
xrl1 nv1 nv0 vss rppd w=2u l=1.9u                         $ 260 Ohm: tap 1 at 0.90 V, slice 1 centred near vctrl 0.15 V
xrl2 nv2 nv1 vss rppd w=2u l=5.5u                         $ 730 Ohm: 0.18 V step to the next slice
xrl3 nv3 nv2 vss rppd w=2u l=5.5u                         $ 0.18 V step
xrl4 nv4 nv3 vss rppd w=2u l=5.5u                         $ 0.18 V step
xrl5 nv5 nv4 vss rppd w=2u l=5.5u                         $ 0.18 V step
xrl6 nv6 nv5 vss rppd w=2u l=5.5u                         $ 0.18 V step: tap 6 at 1.80 V, slice 6 centred near 1.05 V
xrlf vdd33 nv6 vss rppd w=1u l=23u                        $ 6 kOhm feed from vdd33: 250 uA down the ladder, taps stiff (under 1.5 kOhm) against the gates' charge
xcl nv6 vss cap_cmim w=20u l=20u                          $ 0.6 pF decoupling of the ladder top
xccp1 tp gp1 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvp1 vctrl gp1 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 1: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgp1 gp1 nv1 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 1: 60 x the 0.3 pF reactance, settles in 3.5 ns
xccn1 tn gn1 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvn1 vctrl gn1 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 1: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgn1 gn1 nv1 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 1: 60 x the 0.3 pF reactance, settles in 3.5 ns
xccp2 tp gp2 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvp2 vctrl gp2 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 2: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgp2 gp2 nv2 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 2: 60 x the 0.3 pF reactance, settles in 3.5 ns
xccn2 tn gn2 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvn2 vctrl gn2 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 2: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgn2 gn2 nv2 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 2: 60 x the 0.3 pF reactance, settles in 3.5 ns
xccp3 tp gp3 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvp3 vctrl gp3 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 3: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgp3 gp3 nv3 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 3: 60 x the 0.3 pF reactance, settles in 3.5 ns
xccn3 tn gn3 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvn3 vctrl gn3 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 3: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgn3 gn3 nv3 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 3: 60 x the 0.3 pF reactance, settles in 3.5 ns
xccp4 tp gp4 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvp4 vctrl gp4 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 4: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgp4 gp4 nv4 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 4: 60 x the 0.3 pF reactance, settles in 3.5 ns
xccn4 tn gn4 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvn4 vctrl gn4 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 4: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgn4 gn4 nv4 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 4: 60 x the 0.3 pF reactance, settles in 3.5 ns
xccp5 tp gp5 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvp5 vctrl gp5 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 5: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgp5 gp5 nv5 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 5: 60 x the 0.3 pF reactance, settles in 3.5 ns
xccn5 tn gn5 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvn5 vctrl gn5 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 5: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgn5 gn5 nv5 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 5: 60 x the 0.3 pF reactance, settles in 3.5 ns
xccp6 tp gp6 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvp6 vctrl gp6 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 6: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgp6 gp6 nv6 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 6: 60 x the 0.3 pF reactance, settles in 3.5 ns
xccn6 tn gn6 cap_cmim w=14u l=14u                        $ 0.3 pF coupling, about 3.5 x the slice's largest capacitance
xvn6 vctrl gn6 vctrl vss sg13_hv_nmos w=18u l=1u ng=4 rfmode=1 $ slice 6: 55 fF swing of its C-V; L = 1 um for the Cmax/Cmin ratio
xrgn6 gn6 nv6 vss rppd w=0.5u l=19u                   $ 10 kOhm gate bias from tap 6: 60 x the 0.3 pF reactance, settles in 3.5 ns

*---- band bank: 31 replicated units (bit k = 2^k units); a unit is in when its bit is 0
xln0 nb0 b0 vss vss sg13_hv_nmos w=1u l=0.45u            $ bit 0 level shift: pulls nb0 low when b0 is high
xlp0 nb0 vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=4u          $ weak always-on pull-up: nb0 = vdd33 when b0 is low
xip0 sb0 nb0 vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u       $ inverter: sb0 = b0 at vdd33 level
xin0 sb0 nb0 vss vss sg13_hv_nmos w=0.5u l=0.45u         $ inverter pull-down
xbp0 tp xp0 cap_cmim w=6.5u l=6.5u m=1                  $ 1 unit(s) of 65 fF, side p
xbn0 tn xn0 cap_cmim w=6.5u l=6.5u m=1                  $ 1 unit(s), side n
xsw0 xp0 nb0 xn0 vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1 $ 1 unit switch(es): 36 Ohm on, Q of a unit about 45
xrsp0 xp0 sb0 vss rppd w=0.5u l=38u m=1               $ unit bias 20 kOhm: 0 V when in, vdd33 when out (junction reverse-biased)
xrsn0 xn0 sb0 vss rppd w=0.5u l=38u m=1               $ same, side n
xln1 nb1 b1 vss vss sg13_hv_nmos w=1u l=0.45u            $ bit 1 level shift: pulls nb1 low when b1 is high
xlp1 nb1 vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=4u          $ weak always-on pull-up: nb1 = vdd33 when b1 is low
xip1 sb1 nb1 vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u       $ inverter: sb1 = b1 at vdd33 level
xin1 sb1 nb1 vss vss sg13_hv_nmos w=0.5u l=0.45u         $ inverter pull-down
xbp1 tp xp1 cap_cmim w=6.5u l=6.5u m=2                  $ 2 unit(s) of 65 fF, side p
xbn1 tn xn1 cap_cmim w=6.5u l=6.5u m=2                  $ 2 unit(s), side n
xsw1 xp1 nb1 xn1 vss sg13_hv_nmos w=40u l=0.45u ng=8 m=2 $ 2 unit switch(es): 36 Ohm on, Q of a unit about 45
xrsp1 xp1 sb1 vss rppd w=0.5u l=38u m=2               $ unit bias 20 kOhm: 0 V when in, vdd33 when out (junction reverse-biased)
xrsn1 xn1 sb1 vss rppd w=0.5u l=38u m=2               $ same, side n
xln2 nb2 b2 vss vss sg13_hv_nmos w=1u l=0.45u            $ bit 2 level shift: pulls nb2 low when b2 is high
xlp2 nb2 vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=4u          $ weak always-on pull-up: nb2 = vdd33 when b2 is low
xip2 sb2 nb2 vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u       $ inverter: sb2 = b2 at vdd33 level
xin2 sb2 nb2 vss vss sg13_hv_nmos w=0.5u l=0.45u         $ inverter pull-down
xbp2 tp xp2 cap_cmim w=6.5u l=6.5u m=4                  $ 4 unit(s) of 65 fF, side p
xbn2 tn xn2 cap_cmim w=6.5u l=6.5u m=4                  $ 4 unit(s), side n
xsw2 xp2 nb2 xn2 vss sg13_hv_nmos w=40u l=0.45u ng=8 m=4 $ 4 unit switch(es): 36 Ohm on, Q of a unit about 45
xrsp2 xp2 sb2 vss rppd w=0.5u l=38u m=4               $ unit bias 20 kOhm: 0 V when in, vdd33 when out (junction reverse-biased)
xrsn2 xn2 sb2 vss rppd w=0.5u l=38u m=4               $ same, side n
xln3 nb3 b3 vss vss sg13_hv_nmos w=1u l=0.45u            $ bit 3 level shift: pulls nb3 low when b3 is high
xlp3 nb3 vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=4u          $ weak always-on pull-up: nb3 = vdd33 when b3 is low
xip3 sb3 nb3 vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u       $ inverter: sb3 = b3 at vdd33 level
xin3 sb3 nb3 vss vss sg13_hv_nmos w=0.5u l=0.45u         $ inverter pull-down
xbp3 tp xp3 cap_cmim w=6.5u l=6.5u m=8                  $ 8 unit(s) of 65 fF, side p
xbn3 tn xn3 cap_cmim w=6.5u l=6.5u m=8                  $ 8 unit(s), side n
xsw3 xp3 nb3 xn3 vss sg13_hv_nmos w=40u l=0.45u ng=8 m=8 $ 8 unit switch(es): 36 Ohm on, Q of a unit about 45
xrsp3 xp3 sb3 vss rppd w=0.5u l=38u m=8               $ unit bias 20 kOhm: 0 V when in, vdd33 when out (junction reverse-biased)
xrsn3 xn3 sb3 vss rppd w=0.5u l=38u m=8               $ same, side n
xln4 nb4 b4 vss vss sg13_hv_nmos w=1u l=0.45u            $ bit 4 level shift: pulls nb4 low when b4 is high
xlp4 nb4 vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=4u          $ weak always-on pull-up: nb4 = vdd33 when b4 is low
xip4 sb4 nb4 vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u       $ inverter: sb4 = b4 at vdd33 level
xin4 sb4 nb4 vss vss sg13_hv_nmos w=0.5u l=0.45u         $ inverter pull-down
xbp4 tp xp4 cap_cmim w=6.5u l=6.5u m=16                  $ 16 unit(s) of 65 fF, side p
xbn4 tn xn4 cap_cmim w=6.5u l=6.5u m=16                  $ 16 unit(s), side n
xsw4 xp4 nb4 xn4 vss sg13_hv_nmos w=40u l=0.45u ng=8 m=16 $ 16 unit switch(es): 36 Ohm on, Q of a unit about 45
xrsp4 xp4 sb4 vss rppd w=0.5u l=38u m=16               $ unit bias 20 kOhm: 0 V when in, vdd33 when out (junction reverse-biased)
xrsn4 xn4 sb4 vss rppd w=0.5u l=38u m=16               $ same, side n
.ends vco
