* prescaler: the count prescaler of the Epicycle-Tx divider, 1.2 V, sg13_lv.
*
* Three TSPC toggle flip-flops in ripple on the level shifter's CMOS clock ck (cell 2's output
* clock: fvco/4 while M[1:0] = 00, as during the band search and the Kvco counts; Epicycle-Tx
* architecture, section "Cold start"): q0 = ck/2, q1 = ck/4, q2 = ck/8, for the logic's counter.
* en gates the clock (AND): with en low the stages hold their state and draw no dynamic current.
* The flip-flops are the nine-transistor rising-edge type of tspc23 (QB = !D), each wired as a
* toggle (D = QB); each output goes out through an inverter so the logic's wiring does not
* load the dynamic nodes.
.subckt prescaler ck en q0 q1 q2 vdd vss

* ---- clock gate: ckg = AND(ck, en)
xa1 na ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NAND2 pull-up
xa2 na en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NAND2 pull-up
xa3 na ck an1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NAND2 series pull-down (2 in series: 1 um)
xa4 an1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NAND2 series pull-down
xa5 ckg na vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter: ckg drives one flip-flop
xa6 ckg na vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter

* ---- stage 0: toggle on ckg, QB = t0
xt01 t0x1 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 pull-up (D = QB)
xt02 t0a ckg t0x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 clock switch
xt03 t0a t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 1 pull-down
xt04 t0b ckg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 2 precharge
xt05 t0b t0a t0x2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 evaluate
xt06 t0x2 ckg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 clock foot
xt07 t0 t0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 3 pull-up
xt08 t0 ckg t0x3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 clock switch
xt09 t0x3 t0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 pull-down
xo01 q0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ output inverter
xo02 q0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output inverter

* ---- stage 1: toggle on q0 (rising), QB = t1
xt11 t1x1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 pull-up
xt12 t1a q0 t1x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 clock switch
xt13 t1a t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 1 pull-down
xt14 t1b q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 2 precharge
xt15 t1b t1a t1x2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 evaluate
xt16 t1x2 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 clock foot
xt17 t1 t1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 3 pull-up
xt18 t1 q0 t1x3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 clock switch
xt19 t1x3 t1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 pull-down
xo11 q1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ output inverter
xo12 q1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output inverter

* ---- stage 2: toggle on q1 (rising), QB = t2
xt21 t2x1 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 pull-up
xt22 t2a q1 t2x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 1 clock switch
xt23 t2a t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 1 pull-down
xt24 t2b q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 2 precharge
xt25 t2b t2a t2x2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 evaluate
xt26 t2x2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 2 clock foot
xt27 t2 t2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stage 3 pull-up
xt28 t2 q1 t2x3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 clock switch
xt29 t2x3 t2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage 3 pull-down
xo21 q2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ output inverter
xo22 q2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output inverter
.ends prescaler
