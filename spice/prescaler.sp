* prescaler.sp: three-stage TSPC ripple count prescaler, 1.2 V
*-------------------------------------------------------------------------------
.subckt prescaler ck en q0 q1 q2 vdd vss

* Every stage is a falling-edge TSPC toggle flip-flop clocked by the previous stage's
* third-stage node, so each stage counts on the rising edge of the previous q. With en low
* the gate holds ckn high and the stages keep their state.

*---- clock gate: ckn = NAND(ck, en) ------------------------------------------
xa1    ckn    ck     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xa2    ckn    en     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xa3    ckn    ck     an1    vss    sg13_lv_nmos  w=1u l=0.13u         $ two in series
xa4    an1    en     vss    vss    sg13_lv_nmos  w=1u l=0.13u

*---- stage 0: toggles on the rising edge of ck -------------------------------
xt01   t0a    t0     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt02   t0a    ckn    t0y1   vss    sg13_lv_nmos  w=0.5u l=0.13u
xt03   t0y1   t0     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt04   t0c    ckn    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt05   t0c    t0a    t0x1   vdd    sg13_lv_pmos  w=1.5u l=0.13u
xt06   t0x1   ckn    vdd    vdd    sg13_lv_pmos  w=1.5u l=0.13u
xt07   t0     t0c    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt08   t0     ckn    t0x2   vdd    sg13_lv_pmos  w=1.5u l=0.13u
xt09   t0x2   t0c    vdd    vdd    sg13_lv_pmos  w=1.5u l=0.13u

*---- stage 1: toggles on the rising edge of q0 -------------------------------
xt11   t1a    t1     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt12   t1a    t0     t1y1   vss    sg13_lv_nmos  w=0.5u l=0.13u
xt13   t1y1   t1     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt14   t1c    t0     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt15   t1c    t1a    t1x1   vdd    sg13_lv_pmos  w=1.5u l=0.13u
xt16   t1x1   t0     vdd    vdd    sg13_lv_pmos  w=1.5u l=0.13u
xt17   t1     t1c    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt18   t1     t0     t1x2   vdd    sg13_lv_pmos  w=1.5u l=0.13u
xt19   t1x2   t1c    vdd    vdd    sg13_lv_pmos  w=1.5u l=0.13u

*---- stage 2: toggles on the rising edge of q1 -------------------------------
xt21   t2a    t2     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt22   t2a    t1     t2y1   vss    sg13_lv_nmos  w=0.5u l=0.13u
xt23   t2y1   t2     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt24   t2c    t1     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt25   t2c    t2a    t2x1   vdd    sg13_lv_pmos  w=1.5u l=0.13u
xt26   t2x1   t1     vdd    vdd    sg13_lv_pmos  w=1.5u l=0.13u
xt27   t2     t2c    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt28   t2     t1     t2x2   vdd    sg13_lv_pmos  w=1.5u l=0.13u
xt29   t2x2   t2c    vdd    vdd    sg13_lv_pmos  w=1.5u l=0.13u

*---- outputs -----------------------------------------------------------------
* Inverters keep the logic's wiring off the dynamic nodes.
xo01   q0     t0     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xo02   q0     t0     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xo11   q1     t1     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xo12   q1     t1     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xo21   q2     t2     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xo22   q2     t2     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u

*---- estimated wire loads ----------------------------------------------------
cw1    ckn    vss    4f                                               $ estimated wire load
cw2    t0     vss    4f                                               $ estimated wire load: next stage's clock
cw3    t1     vss    4f                                               $ estimated wire load: next stage's clock
cw4    t2     vss    3f                                               $ estimated wire load
cw5    q0     vss    6f                                               $ estimated wire load: to the logic's counter
cw6    q1     vss    6f                                               $ estimated wire load: to the logic's counter
cw7    q2     vss    6f                                               $ estimated wire load: to the logic's counter
cw8    t0a    vss    2f                                               $ estimated wire load
cw9    t0c    vss    2f                                               $ estimated wire load
cw10   t1a    vss    2f                                               $ estimated wire load
cw11   t1c    vss    2f                                               $ estimated wire load
cw12   t2a    vss    2f                                               $ estimated wire load
cw13   t2c    vss    2f                                               $ estimated wire load
.ends prescaler
