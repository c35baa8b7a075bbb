* lvlshift: the level shifter of the Epicycle-Tx divider, between the CML cells (vdd33) and
* the 1.2 V CMOS side (TSPC cells, logic, PFD).
*
*   ckp/ckn (cell 2's output clock, CML)   -> ck_cmos (clock of cell 3 and the prescaler)
*   fdp/fdn (cell 1's mod out, CML)        -> fdiv (divider output: PFD and clk_div, R6),
*                                             its high time stretched to at least 1 ns
*   mo_cmos (cell 3's mod out, CMOS)       -> mop/mon (cell 2's mod in, CML; delay budget
*                                             0.3 ns, R17)
*   m0, m1 (M[1:0], CMOS)                  -> m0p/m0n, m1p/m1n (program inputs of cells 1, 2)
*
* CML to CMOS: an npn follower on each side, then a divider of rppd compensated by cap_cmim
* (R1 C1 = R2 C2, so flat in frequency) to about 0.9 V common mode and 0.42 of the swing;
* then an lv NMOS pair with a PMOS mirror load and inverters. The divider tracks vdd33 - Vbe:
* its output common mode moves about 0.15 V over the corners and temperatures; a first
* ratio of 0.32 (0.63 V at ss, -40 C) starved the pair's tail there (a design note).
* CMOS to CML: an lv NMOS pair steered by the CMOS signal and its complement, its drains
* shielded by sg13_hv_nmos cascodes (the lv devices never see more than about 1 V), into rppd
* loads on vdd33. The tails mirror one reference made inside (ports fixed): 100 uA from
* vdd33 through rppd into an lv NMOS diode, so the CML swing I x R_load goes as
* (vdd33 - 0.5 V) x R_load / R_ref and tracks the resistor corner. A tap on that resistor
* gives the cascodes' gate bias (about 1.9 V).
* fdiv stretch: the fdiv pulse (one VCO period, about 0.3 ns) pulls a node low at once; a weak
* PMOS and a MIM capacitor let it rise again only after 1 to 2 ns; three inverters follow,
* so fdiv's rising (active) edge keeps its timing and its high time grows (second review).
.subckt lvlshift ckp ckn ck_cmos fdp fdn fdiv mo_cmos mop mon m0 m1 m0p m0n m1p m1n vdd33 vdd vss

* ---- reference: 100 uA from vdd33 through 28 kOhm into an lv NMOS diode; tap for cascodes
xrr1 vdd33 vcas vss rppd w=0.5u l=27.5u $ 14 kOhm (about 514 Ohm/um at w = 0.5 um)
xrr2 vcas nb vss rppd w=0.5u l=27.5u $ 14 kOhm: vcas about 0.5 V + 1.4 V
xmnb nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 $ reference diode, 100 uA at about 0.5 V

* ================= CML to CMOS: ck channel =================
xqck1 vdd33 ckp cke1 vss npn13G2 Nx=1 $ follower, 60 uA set by the divider below
xqck2 vdd33 ckn cke2 vss npn13G2 Nx=1 $ follower
xrc11 cke1 ckd1 vss rppd w=0.5u l=41u $ R1 21 kOhm (about 508 Ohm/um at w = 0.5 um, plus heads)
xrc12 ckd1 vss vss rppd w=0.5u l=29.6u $ R2 15.2 kOhm: ratio 0.42, about 0.9 V common mode
xcc11 cke1 ckd1 cap_cmim w=4.9u l=4.9u $ C1 36 fF: R1 C1 = R2 C2 (flat divider)
xcc12 ckd1 vss cap_cmim w=5.5u l=5.5u $ C2 45 fF + 5 fF of gate
xrc21 cke2 ckd2 vss rppd w=0.5u l=41u $ as xrc11
xrc22 ckd2 vss vss rppd w=0.5u l=29.6u $ as xrc12
xcc21 cke2 ckd2 cap_cmim w=4.9u l=4.9u $ as xcc11
xcc22 ckd2 vss cap_cmim w=5.5u l=5.5u $ as xcc12
xnc1 cka ckd1 ckcs vss sg13_lv_nmos w=4u l=0.13u ng=1 $ input pair, 50 uA each side; wide for headroom at ss -40 C
xnc2 ckb ckd2 ckcs vss sg13_lv_nmos w=4u l=0.13u ng=1 $ input pair
xnct ckcs nb vss vss sg13_lv_nmos w=2u l=1u ng=1 $ tail 100 uA (mirror of nb)
xpc1 cka cka vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ mirror load, diode side
xpc2 ckb cka vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ mirror load, output side: ckb high when ckp > ckn
xic1 ckc ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter (restores levels)
xic2 ckc ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter
xic3 ck_cmos ckc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ inverter, drives cell 3 and the prescaler
xic4 ck_cmos ckc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ inverter

* ================= CML to CMOS: fdiv channel =================
xqfd1 vdd33 fdp fde1 vss npn13G2 Nx=1 $ follower, 60 uA
xqfd2 vdd33 fdn fde2 vss npn13G2 Nx=1 $ follower
xrf11 fde1 fdd1 vss rppd w=0.5u l=41u $ R1
xrf12 fdd1 vss vss rppd w=0.5u l=29.6u $ R2
xcf11 fde1 fdd1 cap_cmim w=4.9u l=4.9u $ C1
xcf12 fdd1 vss cap_cmim w=5.5u l=5.5u $ C2
xrf21 fde2 fdd2 vss rppd w=0.5u l=41u $ R1
xrf22 fdd2 vss vss rppd w=0.5u l=29.6u $ R2
xcf21 fde2 fdd2 cap_cmim w=4.9u l=4.9u $ C1
xcf22 fdd2 vss cap_cmim w=5.5u l=5.5u $ C2
xnf1 fda fdd1 fdcs vss sg13_lv_nmos w=4u l=0.13u ng=1 $ input pair
xnf2 fdb fdd2 fdcs vss sg13_lv_nmos w=4u l=0.13u ng=1 $ input pair
xnft fdcs nb vss vss sg13_lv_nmos w=2u l=1u ng=1 $ tail 100 uA
xpf1 fda fda vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ mirror load, diode side
xpf2 fdb fda vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ mirror load: fdb high while fd is high
xif1 fdc fdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
xif2 fdc fdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter
xif3 fdr fdc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter: fdr = raw pulse, high with fd
xif4 fdr fdc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter
* stretch: fdr high pulls fx low at once; fdr low lets the weak PMOS charge fx for 1 to 2 ns
xsf1 fx fdr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ strong pull-down: keeps the rising edge fast
xsf2 fx fdr vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ weak pull-up: sets the stretch with xsf3
xsf3 fx vss cap_cmim w=3.2u l=3.2u $ 15 fF: with xsf2, fdiv high about 1.85 ns at tt, 1.3 to 2.5 ns over the corners
xif5 fy fx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
xif6 fy fx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter
xif7 fz fy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ inverter
xif8 fz fy vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ inverter
xif9 fdiv fz vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ output driver: M register, PFD, logic clock
xif10 fdiv fz vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ output driver

* ================= CMOS to CML: mod path into cell 2 (R17) =================
xim1 mob mo_cmos vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ complement of mo
xim2 mob mo_cmos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ complement of mo
xnm1 mxa mo_cmos mcs vss sg13_lv_nmos w=4u l=0.13u ng=1 $ steering pair: mo high -> current to mon
xnm2 mxb mob mcs vss sg13_lv_nmos w=4u l=0.13u ng=1 $ steering pair
xnmt mcs nb vss vss sg13_lv_nmos w=6u l=1u ng=1 $ tail 300 uA (3 x reference)
xhm1 mon vcas mxa vss sg13_hv_nmos w=6u l=0.5u ng=1 $ cascode: holds the lv drain near 1 V
xhm2 mop vcas mxb vss sg13_hv_nmos w=6u l=0.5u ng=1 $ cascode
xrm1 vdd33 mop vss rppd w=1u l=3.6u $ 1 kOhm x 300 uA = 0.3 V swing
xrm2 vdd33 mon vss rppd w=1u l=3.6u $ as xrm1

* ================= CMOS to CML: M[0] and M[1] (static between output cycles) =================
xi01 m0b m0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ complement of m0
xi02 m0b m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ complement of m0
xn01 m0xa m0 m0cs vss sg13_lv_nmos w=2u l=0.13u ng=1 $ steering pair: m0 high -> m0n low
xn02 m0xb m0b m0cs vss sg13_lv_nmos w=2u l=0.13u ng=1 $ steering pair
xn0t m0cs nb vss vss sg13_lv_nmos w=2u l=1u ng=1 $ tail 100 uA
xh01 m0n vcas m0xa vss sg13_hv_nmos w=2u l=0.5u ng=1 $ cascode
xh02 m0p vcas m0xb vss sg13_hv_nmos w=2u l=0.5u ng=1 $ cascode
xr01 vdd33 m0p vss rppd w=1u l=11.4u $ 3 kOhm x 100 uA = 0.3 V
xr02 vdd33 m0n vss rppd w=1u l=11.4u $ as xr01
xi11 m1b m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ complement of m1
xi12 m1b m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ complement of m1
xn11 m1xa m1 m1cs vss sg13_lv_nmos w=2u l=0.13u ng=1 $ steering pair
xn12 m1xb m1b m1cs vss sg13_lv_nmos w=2u l=0.13u ng=1 $ steering pair
xn1t m1cs nb vss vss sg13_lv_nmos w=2u l=1u ng=1 $ tail 100 uA
xh11 m1n vcas m1xa vss sg13_hv_nmos w=2u l=0.5u ng=1 $ cascode
xh12 m1p vcas m1xb vss sg13_hv_nmos w=2u l=0.5u ng=1 $ cascode
xr11 vdd33 m1p vss rppd w=1u l=11.4u $ 3 kOhm x 100 uA
xr12 vdd33 m1n vss rppd w=1u l=11.4u $ as xr11
.ends lvlshift
