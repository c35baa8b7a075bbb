* tspc23: sg13_lv TSPC 2/3 cell of the Epicycle-Tx divider (cells 3, 4 and 5), 1.2 V.
*
* The same logic as the CML cell (cml23), in true single-phase-clock flip-flops on ck:
*   q    rising edge   D = NOR(q, s, !ext_eff)        o = q
*   s    rising edge   D = AND(mo_int, p)
*   mo   falling edge  D = AND(mi, q, ext_eff)
*   ext_eff falling edge  D = ext
*   mo (out) = mo_int OR !ext_eff
* With ext high (cells 3 and 4 tie it to vdd) the cell divides by 2, or by 3 once per cycle
* when p = 1 and mi is active. On cell 5 ext = M[5] (extension of the range, moduli 16..63):
* while ext is low the cell is held in a defined state (q, s and mo_int forced low by the
* clock that keeps running) and its mo out is high, so cell 4 acts as the last cell (R5).
* ext is sampled on ck's falling edge so that cell 5 joins or leaves the chain between two
* mod pulses; a logic model of the whole chain (every modulus 17..33 and every transition of
* the plan) gave the right count for each output cycle with that choice and not with the
* rising edge (the project's design note on the divider's read timing).
*
* Flip-flops: Yuan-Svensson nine-transistor TSPC, output QB = !D; rising-edge type with an
* n-evaluated second stage, falling-edge type its dual. Cell 3 runs at up to 875 MHz
* (3.5 GHz / 4); minimum-length devices, n 0.5 um, p 1 um (mobility ratio), are ample.
.subckt tspc23 ck mi p ext o mo vdd vss

* ---- q flip-flop (rising edge), D = dq, QB = qb
xq1 qx1 dq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 pull-up (D)
xq2 qa ck qx1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 clock switch (open while ck low)
xq3 qa dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 1 pull-down (D)
xq4 qb2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 2 precharge (ck low)
xq5 qb2 qa qx2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 evaluate
xq6 qx2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 clock foot
xq7 qb qb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 3 pull-up
xq8 qb ck qx3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 clock switch
xq9 qx3 qb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 pull-down
xqi1 o qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ output inverter: o drives the next cell's clock
xqi2 o qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ output inverter

* ---- s flip-flop (rising edge), D = ds, QB = sb
xs1 sx1 ds vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 pull-up
xs2 sa ck sx1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 clock switch
xs3 sa ds vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 1 pull-down
xs4 sb2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 2 precharge
xs5 sb2 sa sx2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 evaluate
xs6 sx2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 clock foot
xs7 sb sb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 3 pull-up
xs8 sb ck sx3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 clock switch
xs9 sx3 sb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 pull-down
xsi1 s sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ s = !sb
xsi2 s sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ s = !sb

* ---- mo flip-flop (falling edge), D = dm, QB = mb (dual of the rising-edge type)
xm1 mx1 dm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 1 pull-down (D)
xm2 ma ck mx1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 1 clock switch (open while ck high)
xm3 ma dm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 pull-up (D)
xm4 mb2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 pre-discharge (ck high)
xm5 mb2 ma mx2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ stage 2 evaluate (p: wider)
xm6 mx2 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ stage 2 clock head
xm7 mb mb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 pull-down
xm8 mb ck mx3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ stage 3 clock switch
xm9 mx3 mb2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ stage 3 pull-up

* ---- ext_eff flip-flop (falling edge), D = ext, QB = exb = !ext_eff
xe1 ex1 ext vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 1 pull-down
xe2 ea ck ex1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 1 clock switch
xe3 ea ext vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 pull-up
xe4 eb2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 pre-discharge
xe5 eb2 ea ex2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ stage 2 evaluate
xe6 ex2 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ stage 2 clock head
xe7 exb eb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 pull-down
xe8 exb ck ex3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ stage 3 clock switch
xe9 ex3 eb2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ stage 3 pull-up
xei1 exe exb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ ext_eff = !exb
xei2 exe exb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ ext_eff = !exb

* ---- dq = NOR3(o, s, exb): q toggles, holds low one more cycle after a swallow, low while held
xg1 gq1 o vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ NOR3 series pull-up (3 in series: 2 um)
xg2 gq2 s gq1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ NOR3 series pull-up
xg3 dq exb gq2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ NOR3 series pull-up
xg4 dq o vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR3 pull-down
xg5 dq s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR3 pull-down
xg6 dq exb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR3 pull-down

* ---- ds = AND(mo_int, p) = NOR(mb, pb)
xpi1 pb p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pb = !p
xpi2 pb p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pb = !p
xg7 gs1 mb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ NOR2 series pull-up
xg8 ds pb gs1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ NOR2 series pull-up
xg9 ds mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR2 pull-down
xg10 ds pb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR2 pull-down

* ---- dm = AND(mi, q, ext_eff) = NOR3(mib, qb, exb)
xmi1 mib mi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ mib = !mi
xmi2 mib mi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ mib = !mi
xg11 gm1 mib vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ NOR3 series pull-up
xg12 gm2 qb gm1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ NOR3 series pull-up
xg13 dm exb gm2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ NOR3 series pull-up
xg14 dm mib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR3 pull-down
xg15 dm qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR3 pull-down
xg16 dm exb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR3 pull-down

* ---- mo = OR(mo_int, exb) = NAND(mb, ext_eff): high while the cell is held
xg17 mo mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NAND2 pull-up
xg18 mo exe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NAND2 pull-up
xg19 mo mb gn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NAND2 series pull-down (2 in series: 1 um)
xg20 gn1 exe vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NAND2 series pull-down
.ends tspc23
