* tspc23.sp: sg13_lv TSPC 2/3 cell with range extension, 1.2 V
*-------------------------------------------------------------------------------
.subckt tspc23 ck mi p ext o mo vdd vss

* Each flip-flop's gate sits in its first stage: the third-stage node holds that gate's
* output as sampled at the clock edge.
*   node   edge     first stage
*   qb     rising   NAND3(qb, sb, exe)
*   sb     rising   NAND2(mo_int, p)
*   mb     falling  NAND3(mi, qf, exe)
*   exb    falling  INV(ext)
* qf must rise well before the falling edge: driven from o, behind the next cell's clock
* load, it missed that edge at ss, -40 C.
* ext is sampled on the falling edge, between two mod pulses, and the cell is held with q and
* mo_int low while it is low: sampling on the rising edge miscounted 31 to 32 and 33 to 17.

*---- q flip-flop (rising) ----------------------------------------------------
xq1    qx1    qb     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u         $ stage 1 pull-up, three in parallel
xq2    qx1    sb     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xq3    qx1    exe    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xq4    qa     ck     qx1    vdd    sg13_lv_pmos  w=1u l=0.13u         $ clock switch, open while ck low
xq5    qa     qb     qy1    vss    sg13_lv_nmos  w=1u l=0.13u         $ three in series: 1 um each for 0.33 um of drive
xq6    qy1    sb     qy2    vss    sg13_lv_nmos  w=1u l=0.13u
xq7    qy2    exe    vss    vss    sg13_lv_nmos  w=1u l=0.13u
xq8    qc     ck     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u         $ stage 2 precharge
xq9    qc     qa     qy3    vss    sg13_lv_nmos  w=0.5u l=0.13u
xq10   qy3    ck     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xq11   qb     qc     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u         $ stage 3
xq12   qb     ck     qy4    vss    sg13_lv_nmos  w=0.5u l=0.13u
xq13   qy4    qc     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xq14   o      qb     vdd    vdd    sg13_lv_pmos  w=2u l=0.13u         $ output inverter: o clocks the next cell
xq15   o      qb     vss    vss    sg13_lv_nmos  w=1u l=0.13u
xq16   qf     qb     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u         $ q for the mod gate, off the next cell's clock load
xq17   qf     qb     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u

*---- s flip-flop (rising) ----------------------------------------------------
xs1    sx1    mo_int vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xs2    sx1    p      vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xs3    sa     ck     sx1    vdd    sg13_lv_pmos  w=1u l=0.13u
xs4    sa     mo_int sy1    vss    sg13_lv_nmos  w=1u l=0.13u         $ two in series
xs5    sy1    p      vss    vss    sg13_lv_nmos  w=1u l=0.13u
xs6    sc     ck     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xs7    sc     sa     sy2    vss    sg13_lv_nmos  w=0.5u l=0.13u
xs8    sy2    ck     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xs9    sb     sc     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xs10   sb     ck     sy3    vss    sg13_lv_nmos  w=0.5u l=0.13u
xs11   sy3    sc     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u

*---- mod flip-flop (falling) -------------------------------------------------
xm1    ma     mi     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u         $ stage 1 pull-up, three in parallel
xm2    ma     qf     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xm3    ma     exe    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xm4    ma     ck     my1    vss    sg13_lv_nmos  w=1u l=0.13u         $ clock switch, open while ck high
xm5    my1    mi     my2    vss    sg13_lv_nmos  w=1u l=0.13u         $ four in series with the clock
xm6    my2    qf     my3    vss    sg13_lv_nmos  w=1u l=0.13u
xm7    my3    exe    vss    vss    sg13_lv_nmos  w=1u l=0.13u
xm8    mc     ck     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u       $ stage 2 pre-discharge
xm9    mc     ma     mx1    vdd    sg13_lv_pmos  w=1.5u l=0.13u
xm10   mx1    ck     vdd    vdd    sg13_lv_pmos  w=1.5u l=0.13u
xm11   mb     mc     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u       $ stage 3
xm12   mb     ck     mx2    vdd    sg13_lv_pmos  w=1.5u l=0.13u
xm13   mx2    mc     vdd    vdd    sg13_lv_pmos  w=1.5u l=0.13u
xm14   mo_int mb     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u         $ mo_int for the s gate
xm15   mo_int mb     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u

*---- extension flip-flop (falling) -------------------------------------------
xe1    ea     ext    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xe2    ea     ck     ey1    vss    sg13_lv_nmos  w=0.5u l=0.13u
xe3    ey1    ext    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xe4    ec     ck     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xe5    ec     ea     ex1    vdd    sg13_lv_pmos  w=1.5u l=0.13u
xe6    ex1    ck     vdd    vdd    sg13_lv_pmos  w=1.5u l=0.13u
xe7    exb    ec     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xe8    exb    ck     ex2    vdd    sg13_lv_pmos  w=1.5u l=0.13u
xe9    ex2    ec     vdd    vdd    sg13_lv_pmos  w=1.5u l=0.13u
xe10   exe    exb    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u         $ ext_eff for three gates
xe11   exe    exb    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u

*---- mod out: NAND2(mb, exe) -------------------------------------------------
xo1    mo     mb     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xo2    mo     exe    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xo3    mo     mb     oy1    vss    sg13_lv_nmos  w=1u l=0.13u         $ two in series
xo4    oy1    exe    vss    vss    sg13_lv_nmos  w=1u l=0.13u

*---- estimated wire loads ----------------------------------------------------
* Cell about 12 x 20 um: 2 fF plus 0.2 fF/um on each internal net; ck is the level
* shifter's or the previous cell's net. o and mo leave the cell.
cw1    o      vss    8f                                               $ estimated wire load: next cell's clock
cw2    mo     vss    5f                                               $ estimated wire load: previous cell's mod in
cw3    qb     vss    4f                                               $ estimated wire load
cw4    sb     vss    3f                                               $ estimated wire load
cw5    mb     vss    4f                                               $ estimated wire load
cw6    exb    vss    2.5f                                             $ estimated wire load
cw7    exe    vss    4f                                               $ estimated wire load
cw8    mo_int vss    3f                                               $ estimated wire load
cw9    qa     vss    2.5f                                             $ estimated wire load
cw10   qc     vss    2.5f                                             $ estimated wire load
cw11   sa     vss    2.5f                                             $ estimated wire load
cw12   sc     vss    2.5f                                             $ estimated wire load
cw13   ma     vss    2.5f                                             $ estimated wire load
cw14   mc     vss    2.5f                                             $ estimated wire load
cw15   ea     vss    2.5f                                             $ estimated wire load
cw16   ec     vss    2.5f                                             $ estimated wire load
cw17   qx1    vss    2f                                               $ estimated wire load
cw18   sx1    vss    2f                                               $ estimated wire load
cw19   qf     vss    2f                                               $ estimated wire load
.ends tspc23
