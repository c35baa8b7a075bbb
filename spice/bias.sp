* bias.sp: beta multiplier, temperature-stable current, vforce DAC
* ==============================================================================

.subckt bias en vf0 vf1 vf2 vf3 vf4 vf5 iref_cp itail_vco itail_c1 itail_c2 itail_buf vforce vdd33 vdd vss

* ---- core --------------------------------------------------------------------
* Each branch carries I = VT ln(8) / Rp + Vbe / R3 (about 16 + 34 uA at 27 C), flat in
* temperature: I = Vref / R3 with Vref = Vbe + (R3 / Rp) VT ln 8, about 1.05 V. Every resistor
* is rppd 2 um wide, the filter's R2 kind, so I x R2 holds over corners and temperature.
xmp1  pg  pg  vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4   $ mirror diode, Vsg about 1.2 V at 50 uA; long for output resistance
xmp2  ng  pg  vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4   $ 1:1 into branch 1
xmn1  ng  ng  e1    vss   sg13_hv_nmos w=20u l=4u ng=2   $ 80 um2: Vgs mismatch near 0.5 mV against dVbe 54 mV
xmn2  pg  ng  e2    vss   sg13_hv_nmos w=20u l=4u ng=2   $ same size, so e2 = e1

* npn13G2 with selft=0: a few uW each, and the kit's self-heating network sent the
* operating point at -40 C through NaN (bias-self-heating-convergence.md).
* The kit draws one mismatch value an instance whatever its Nx, so Q1 and Q2 stay split
* into eight and sixteen instances to average it (bias-mismatch.md).
xq1a  e1  e1  vss   vss   npn13G2 Nx=1 selft=0           $ Q1, one of eight, 2 uA each
xq1b  e1  e1  vss   vss   npn13G2 Nx=1 selft=0
xq1c  e1  e1  vss   vss   npn13G2 Nx=1 selft=0
xq1d  e1  e1  vss   vss   npn13G2 Nx=1 selft=0
xq1e  e1  e1  vss   vss   npn13G2 Nx=1 selft=0
xq1f  e1  e1  vss   vss   npn13G2 Nx=1 selft=0
xq1g  e1  e1  vss   vss   npn13G2 Nx=1 selft=0
xq1h  e1  e1  vss   vss   npn13G2 Nx=1 selft=0
xq2a  q2  q2  vss   vss   npn13G2 Nx=4 selft=0           $ Q2, one of sixteen: 64 emitters, dVbe = VT ln 8
xq2b  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2c  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2d  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2e  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2f  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2g  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2h  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2i  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2j  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2k  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2l  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2m  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2n  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2o  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xq2p  q2  q2  vss   vss   npn13G2 Nx=4 selft=0
xrp   e2  q2  vss         rppd w=2u l=25.3u              $ Rp about 3.3 kOhm, PTAT part 16 uA; length for zero slope of the sum
xr3a  e1  vss vss         rppd w=2u l=162u               $ R3 about 21 kOhm, Vbe part 34 uA
xr3b  e2  vss vss         rppd w=2u l=162u               $ equal to R3a, so the npn currents are equal

* ---- outputs -----------------------------------------------------------------
xmo1  iref_cp   pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4   $ 50 uA into the pump's NMOS diode
xmo2  itail_vco pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4   $ 50 uA, VCO tail diode
xmo3  itail_c1  pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4   $ 50 uA, CML cell 1 tail diode
xmo4  itail_c2  pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4   $ 50 uA, CML cell 2 tail diode
xmo5  itail_buf pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4   $ 50 uA, buffer tail diode
xmo6  vforce    pg vdd33 vdd33 sg13_hv_pmos w=40u l=4u ng=4   $ 50 uA into the vforce string

* ---- vforce DAC --------------------------------------------------------------
* The branch current through a string of rppd: vforce = Vref x Rstring / R3 = 0.30 V +
* 10 mV x code. A bit at 0 shorts its segment; the largest segments sit on top, so every
* switch sees at least 0.8 V of gate drive. Lengths trimmed at tt with the switches on.
xdb   vforce s5  vss      rppd w=2u l=45.1u              $ base, 0.30 V
xd5   s5     s4  vss      rppd w=2u l=49.9u              $ bit 5, 320 mV
xd4   s4     s3  vss      rppd w=2u l=24.86u             $ bit 4, 160 mV
xd3   s3     s2  vss      rppd w=2u l=12.39u             $ bit 3, 80 mV
xd2   s2     s1  vss      rppd w=2u l=6.16u              $ bit 2, 40 mV
xd1   s1     s0  vss      rppd w=2u l=3.05u              $ bit 1, 20 mV
xd0   s0     vss vss      rppd w=2u l=1.485u             $ bit 0, 10 mV
xw5   s5 vn5 s4  vss      sg13_lv_nmos w=20u l=0.13u ng=4   $ about 20 Ohm: 1 mV at 50 uA
xw4   s4 vn4 s3  vss      sg13_lv_nmos w=20u l=0.13u ng=4
xw3   s3 vn3 s2  vss      sg13_lv_nmos w=20u l=0.13u ng=4
xw2   s2 vn2 s1  vss      sg13_lv_nmos w=20u l=0.13u ng=4
xw1   s1 vn1 s0  vss      sg13_lv_nmos w=20u l=0.13u ng=4
xw0   s0 vn0 vss vss      sg13_lv_nmos w=20u l=0.13u ng=4
xn5   vn5 vf5 vdd vss     sg13g2_inv_1
xn4   vn4 vf4 vdd vss     sg13g2_inv_1
xn3   vn3 vf3 vdd vss     sg13g2_inv_1
xn2   vn2 vf2 vdd vss     sg13g2_inv_1
xn1   vn1 vf1 vdd vss     sg13g2_inv_1
xn0   vn0 vf0 vdd vss     sg13g2_inv_1

* ---- start-up ----------------------------------------------------------------
* The core also balances at a low current where both branches carry V / R3 and the npn
* barely conduct (bias-start-up.md). The start-up senses Q1's current through a copy, not a
* voltage, because only the current tells the two states apart at every temperature.
xmsp  su  vss vdd33 vdd33 sg13_hv_pmos w=0.5u l=20u      $ weak pull-up, about 1 uA
xmsc  su  vdd sx    vss   sg13_hv_nmos w=2u l=0.5u       $ cascode from vdd: Q3's Vce stays under 1.4 V
xq3   sx  e1  vss   vss   npn13G2 Nx=4 selft=0           $ half of Q1: 8 uA against the 1 uA pull-up
xmst  pg  su  e1    vss   sg13_hv_nmos w=1u l=1u         $ pulls pg down while su is high

* ---- enable ------------------------------------------------------------------
xmen  enb  en   vss   vss   sg13_hv_nmos w=4u l=0.5u
xmep  enb  vss  vdd33 vdd33 sg13_hv_pmos w=0.5u l=20u    $ weak pull-up, about 1 uA
xmip  en33 enb  vdd33 vdd33 sg13_hv_pmos w=2u l=0.5u
xmin  en33 enb  vss   vss   sg13_hv_nmos w=1u l=0.5u
xmdp  pg   en33 vdd33 vdd33 sg13_hv_pmos w=2u l=0.5u     $ off: every PMOS off
xmdn  ng   enb  vss   vss   sg13_hv_nmos w=2u l=0.5u
xmds  su   enb  vss   vss   sg13_hv_nmos w=2u l=0.5u     $ off: start-up held off

* ---- estimated wire loads ----------------------------------------------------
cw_pg        pg        vss 14f   $ 60 um, six mirror gates
cw_ng        ng        vss 8f
cw_e1        e1        vss 12f   $ 50 um over eight npn
cw_e2        e2        vss 6f
cw_q2        q2        vss 16f   $ 70 um over sixteen npn
cw_su        su        vss 4f
cw_sx        sx        vss 3f
cw_enb       enb       vss 6f
cw_en33      en33      vss 4f
cw_s5        s5        vss 4f
cw_s4        s4        vss 4f
cw_s3        s3        vss 4f
cw_s2        s2        vss 4f
cw_s1        s1        vss 4f
cw_s0        s0        vss 4f
cw_vn5       vn5       vss 3f
cw_vn4       vn4       vss 3f
cw_vn3       vn3       vss 3f
cw_vn2       vn2       vss 3f
cw_vn1       vn1       vss 3f
cw_vn0       vn0       vss 3f
cw_iref_cp   iref_cp   vss 10f   $ to the pump
cw_itail_vco itail_vco vss 10f
cw_itail_c1  itail_c1  vss 10f
cw_itail_c2  itail_c2  vss 10f
cw_itail_buf itail_buf vss 10f
cw_vforce    vforce    vss 10f   $ to the pump's force buffer
.ends bias
