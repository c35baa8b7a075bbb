* prescaler.sp: five-stage TSPC Johnson count prescaler, 1.2 V
*-------------------------------------------------------------------------------
.subckt prescaler ck en q0 q1 q2 q3 q4 vdd vss

* A twisted ring of five rising-edge flip-flops on one clock counts modulo 10 and moves one
* output an edge, so clk_ref can sample it at any phase and read the old or the new count,
* never a mixture. Every flip-flop clocks from ckp, so no output ripples behind another.
* Stage 2's first stage is AOI21(q0, q2, q1) where the others have an inverter: the ring's ten
* states pass unchanged, and any other state, as at power-up, joins them within ten edges.

*---- clock gate and driver: ckp = AND(ck, en) --------------------------------
xa1    ckn    ck     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u         $ ck4's load as before
xa2    ckn    en     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xa3    ckn    ck     an1    vss    sg13_lv_nmos  w=1u l=0.13u         $ two in series
xa4    an1    en     vss    vss    sg13_lv_nmos  w=1u l=0.13u
xa5    ckp    ckn    vdd    vdd    sg13_lv_pmos  w=4u l=0.13u         $ five flip-flops' clocks
xa6    ckp    ckn    vss    vss    sg13_lv_nmos  w=2u l=0.13u

*---- stage 0: t0 <= NOT t4 ----------------------------------------------------
xt01   t0x    x4     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt02   t0a    ckp    t0x    vdd    sg13_lv_pmos  w=1u l=0.13u         $ open while ckp low
xt03   t0a    x4     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt04   t0c    ckp    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u         $ precharge
xt05   t0c    t0a    t0y    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt06   t0y    ckp    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt07   t0     t0c    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt08   t0     ckp    t0z    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt09   t0z    t0c    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u

*---- stage 1: t1 <= t0 --------------------------------------------------------
xt11   t1x    q0     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt12   t1a    ckp    t1x    vdd    sg13_lv_pmos  w=1u l=0.13u
xt13   t1a    q0     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt14   t1c    ckp    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt15   t1c    t1a    t1y    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt16   t1y    ckp    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt17   t1     t1c    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt18   t1     ckp    t1z    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt19   t1z    t1c    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u

*---- stage 2: t2 <= t1 AND (t0 OR t2), the ring's correction ------------------
xt21   t2x    q1     vdd    vdd    sg13_lv_pmos  w=2u l=0.13u         $ three in series: 2 um each
xt22   t2w    q0     t2x    vdd    sg13_lv_pmos  w=2u l=0.13u
xt23   t2w    q2     t2x    vdd    sg13_lv_pmos  w=2u l=0.13u
xt24   t2a    ckp    t2w    vdd    sg13_lv_pmos  w=2u l=0.13u
xt25   t2a    q1     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt26   t2a    q0     t2v    vss    sg13_lv_nmos  w=1u l=0.13u         $ two in series
xt27   t2v    q2     vss    vss    sg13_lv_nmos  w=1u l=0.13u
xt28   t2c    ckp    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt29   t2c    t2a    t2y    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt2a   t2y    ckp    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt2b   t2     t2c    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt2c   t2     ckp    t2z    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt2d   t2z    t2c    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u

*---- stage 3: t3 <= t2 --------------------------------------------------------
xt31   t3x    q2     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt32   t3a    ckp    t3x    vdd    sg13_lv_pmos  w=1u l=0.13u
xt33   t3a    q2     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt34   t3c    ckp    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt35   t3c    t3a    t3y    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt36   t3y    ckp    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt37   t3     t3c    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt38   t3     ckp    t3z    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt39   t3z    t3c    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u

*---- stage 4: t4 <= t3 --------------------------------------------------------
xt41   t4x    q3     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt42   t4a    ckp    t4x    vdd    sg13_lv_pmos  w=1u l=0.13u
xt43   t4a    q3     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt44   t4c    ckp    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt45   t4c    t4a    t4y    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt46   t4y    ckp    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt47   t4     t4c    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xt48   t4     ckp    t4z    vss    sg13_lv_nmos  w=0.5u l=0.13u
xt49   t4z    t4c    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u

*---- outputs -----------------------------------------------------------------
* Each flip-flop's data comes from these inverters, never from a dynamic node. The logic reads
* the same nets, so q is the complement of the ring's state, itself a twisted-ring code.
xo01   q0     t0     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xo02   q0     t0     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xo11   q1     t1     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xo12   q1     t1     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xo21   q2     t2     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xo22   q2     t2     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xo31   q3     t3     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xo32   q3     t3     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xo41   q4     t4     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u
xo42   q4     t4     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u
xo43   x4     q4     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u         $ the ring's twist
xo44   x4     q4     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u

*---- estimated wire loads ----------------------------------------------------
* Cell about 14 x 24 um: 2 fF plus 0.2 fF/um on each internal net.
cw1    ckn    vss    2f                                               $ estimated wire load
cw2    ckp    vss    6f                                               $ estimated wire load: five clocks
cw3    q0     vss    6f                                               $ estimated wire load: to the logic and stages 1, 2
cw4    q1     vss    6f                                               $ estimated wire load: to the logic and stage 2
cw5    q2     vss    6f                                               $ estimated wire load: to the logic and stages 2, 3
cw6    q3     vss    6f                                               $ estimated wire load: to the logic and stage 4
cw7    q4     vss    6f                                               $ estimated wire load: to the logic and the twist
cw8    x4     vss    3f                                               $ estimated wire load: back to stage 0
cw9    t0a    vss    2f                                               $ estimated wire load
cw10   t0c    vss    2f                                               $ estimated wire load
cw11   t1a    vss    2f                                               $ estimated wire load
cw12   t1c    vss    2f                                               $ estimated wire load
cw13   t2a    vss    2f                                               $ estimated wire load
cw14   t2c    vss    2f                                               $ estimated wire load
cw15   t3a    vss    2f                                               $ estimated wire load
cw16   t3c    vss    2f                                               $ estimated wire load
cw17   t4a    vss    2f                                               $ estimated wire load
cw18   t4c    vss    2f                                               $ estimated wire load
.ends prescaler
