* Epicycle-Tx bias: self-biased multiplier with start-up, and a temperature-stable current.
*
* Core (vdd33): two hv NMOS of equal size share one gate and carry equal currents (hv PMOS
* mirror), so their sources e1 and e2 sit at the same voltage, Vbe of Q1. Q1 sits
* at e1; Q2 (eight times Q1's emitters) sits under Rp at e2. Each node also has an rppd R3 to vss. Equal
* branch currents and equal R3 currents force equal npn currents, so the multiplier's PTAT
* dVbe = VT ln 8 stands across Rp, and each branch carries
*     I = VT ln(8) / Rp + Vbe / R3     (about 16 + 34 uA at 27 C)
* whose sum is flat in temperature: I = Vref / R3 with Vref = Vbe + (R3/Rp) VT ln 8 about 1.05 V.
* Every resistor is rppd 2 um wide, the kind of the filter's R2, so I x R2 = Vref x R2/R3 holds
* over corners and temperature (Epicycle-Tx design review, finding R3).
* Outputs are hv PMOS copies of the branch current: iref_cp (into the pump's NMOS diode), the
* four tails (into each consumer's hv NMOS diode) and vforce (that current into an rppd of
* 12 kOhm: 0.6 V, a tap on the same reference).
* npn13G2: Q1 and Q2 are diode-connected (Vce = Vbe, below 0.85 V at -40 C); the start-up's
* copy Q3 sits under an hv NMOS cascode (Vce at most 0.9 V in a vdd33 ramp at fast); none is
* ever reverse-biased.
* en (1.2 V CMOS) high = on; low pulls the PMOS gates to vdd33, the NMOS gates to vss and
* holds the start-up off.

.subckt bias en iref_cp itail_vco itail_c1 itail_c2 itail_buf vforce vdd33 vdd vss
* ---- core -----------------------------------------------------------------
* hv PMOS mirror: W/L 40/4 gives Vsg about 1.2 V at 50 uA; long for output resistance
xmp1 pg pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4 $ diode of the mirror, branch 2
xmp2 ng pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4 $ copy 1:1 into branch 1
* hv NMOS pair: large area (80 um2) so Vgs mismatch stays near 0.5 mV against dVbe 54 mV
xmn1 ng ng e1 vss sg13_hv_nmos w=20u l=4u ng=2 $ diode, source at Vbe(Q1)
xmn2 pg ng e2 vss sg13_hv_nmos w=20u l=4u ng=2 $ same size: forces e2 = e1
* selft=0 on every npn here: each carries 2 to 8 uA (a few uW); with the kit's self-heating
* network on, the operating point of the pump bench's DC deck at -40 C went through NaN and
* settled 2 % off the true one.
* Q1: eight separate one-emitter devices and Q2: sixteen four-emitter devices (density 8:1).
* The kit draws each device's mismatch on its own whatever its size, so splitting averages it:
* the output's mismatch spread fell from 2.0 to 2.8 % (one Q1, one Q2 of Nx=8) to 0.9 to 1.2 %
* (eight instances of the block at tt with the kit's mismatch, two seeds).
xq1a e1 e1 vss vss npn13G2 Nx=1 selft=0 $ Q1, one of eight: 2 uA each
xq1b e1 e1 vss vss npn13G2 Nx=1 selft=0 $ Q1, one of eight: 2 uA each
xq1c e1 e1 vss vss npn13G2 Nx=1 selft=0 $ Q1, one of eight: 2 uA each
xq1d e1 e1 vss vss npn13G2 Nx=1 selft=0 $ Q1, one of eight: 2 uA each
xq1e e1 e1 vss vss npn13G2 Nx=1 selft=0 $ Q1, one of eight: 2 uA each
xq1f e1 e1 vss vss npn13G2 Nx=1 selft=0 $ Q1, one of eight: 2 uA each
xq1g e1 e1 vss vss npn13G2 Nx=1 selft=0 $ Q1, one of eight: 2 uA each
xq1h e1 e1 vss vss npn13G2 Nx=1 selft=0 $ Q1, one of eight: 2 uA each
xq2a q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2b q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2c q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2d q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2e q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2f q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2g q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2h q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2i q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2j q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2k q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2l q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2m q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2n q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2o q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xq2p q2 q2 vss vss npn13G2 Nx=4 selft=0 $ Q2, one of sixteen: 64 emitters in all, dVbe = VT ln 8
xrp e2 q2 vss rppd w=2u l=25.3u $ Rp about 3.3 kOhm: PTAT part 16 uA (length set for zero TC of the sum)
xr3a e1 vss vss rppd w=2u l=162u $ R3 about 21 kOhm: Vbe part 34 uA; with Rp, zero TC of the sum
xr3b e2 vss vss rppd w=2u l=162u $ same as R3a: equal npn currents
* ---- outputs: hv PMOS copies of the branch current (50 uA each) -------------
xmo1 iref_cp pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4 $ 1:1, into the pump's NMOS diode
xmo2 itail_vco pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4 $ 1:1, VCO tail diode
xmo3 itail_c1 pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4 $ 1:1, CML cell 1 tail diode
xmo4 itail_c2 pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4 $ 1:1, CML cell 2 tail diode
xmo5 itail_buf pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4 $ 1:1, buffer tail diode
xmo6 vforce pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4 $ 1:1, into the vforce tap
xrf vforce vss vss rppd w=2u l=93u $ 12 kOhm: 0.6 V = Vref x Rf/R3
* ---- start-up ----------------------------------------------------------------
* su is pulled up weakly; xq3, half of Q1, pulls it down once Q1 carries more than about
* 2 uA of its 16 uA. Sensing Q1's current, not a voltage, matters: with R3 across each npn the
* core also balances at a low current where e1 sits 0.2 V below Vbe and the npn barely
* conduct (a transient start from en at tt stuck at 26 uA with a voltage sense), and only the
* npn current tells the two states apart at every temperature.
xmsp su vss vdd33 vdd33 sg13_hv_pmos w=0.5u l=20u $ weak pull-up, about 1 uA
xmsc su vdd sx vss sg13_hv_nmos w=2u l=0.5u $ cascode from vdd: xq3's collector stays under 0.9 V (Vce under 1.4 V)
xq3 sx e1 vss vss npn13G2 Nx=4 selft=0 $ half of Q1's current: 8 uA running against the 1 uA pull-up, nA in the low state
xmst pg su e1 vss sg13_hv_nmos w=1u l=1u $ pulls pg down (PMOS on) while su is high
* ---- enable: level shift of en to vdd33 ------------------------------------------
xmen enb en vss vss sg13_hv_nmos w=4u l=0.5u $ en high pulls enb low against the weak load
xmep enb vss vdd33 vdd33 sg13_hv_pmos w=0.5u l=20u $ weak pull-up, about 1 uA
xmip en33 enb vdd33 vdd33 sg13_hv_pmos w=2u l=0.5u $ inverter: en33 = vdd33 when on
xmin en33 enb vss vss sg13_hv_nmos w=1u l=0.5u $ inverter pull-down
xmdp pg en33 vdd33 vdd33 sg13_hv_pmos w=2u l=0.5u $ off: pg to vdd33, every PMOS off
xmdn ng enb vss vss sg13_hv_nmos w=2u l=0.5u $ off: ng to vss
xmds su enb vss vss sg13_hv_nmos w=2u l=0.5u $ off: start-up held off
.ends bias
