* lvlshift.sp: level shifter between CML cells and 1.2 V CMOS
*-------------------------------------------------------------------------------
.subckt lvlshift qp qn ckp ckn ck_cmos fdp fdn fdiv mo_cmos mop mon m0 m1 m0p m0n m1p m1n vdd33 vdd vss

* CML to CMOS: a follower on each side, then an rppd divider compensated by cap_cmim
* (R1 C1 = R2 C2) to about 0.9 V common mode and 0.42 of the swing, an lv NMOS pair with
* a PMOS mirror load, and inverters. The ratio of 0.42 keeps the pair's tail out of triode
* at ss, -40 C, where 0.32 starved it.
* CMOS to CML: an lv NMOS pair steered by the CMOS signal and its complement, its drains
* shielded by sg13_hv_nmos cascodes, into rppd loads on vdd33. The tails mirror a 100 uA
* reference made here from vdd33, so the CML swing tracks the resistor corner.
* Ports: qp, qn are cell 2's output and ckp, ckn its clock (cell 1's output); the clock
* channel takes q retimed by a CML latch on ck.

*---- reference and cascode bias -----------------------------------------------
xrr1   vdd33  vcas   vss           rppd          w=0.5u l=27.5u       $ 14 kOhm (about 514 Ohm/um at w = 0.5 um)
xrr2   vcas   nb     vss           rppd          w=0.5u l=27.5u       $ 14 kOhm: vcas about 1.9 V, the cascodes' gate bias
xmnb   nb     nb     vss    vss    sg13_lv_nmos  w=2u l=1u ng=1       $ reference diode, 100 uA at about 0.5 V

*---- retiming latch: cell 2's output half a clock period later ---------------
* Open while cell 2's clock ck is low, as cell 2's master, so qd is cell 2's output q
* moved by half a ck period, one oscillator period, at every corner and in every cycle.
* Cell 3 then counts one oscillator period later and its mod pulse lands in the middle of
* cell 2's read window (divider-mod-window.md). Built as cml23's slave latch, on an hv
* reference of its own: the tails sit at 1.2 to 1.5 V, past an lv device's drain limit.
xrhr   vdd33  nh     vss           rppd          w=0.5u l=39u         $ 20 kOhm: about 100 uA at 1.3 V on the diode
xmhr   nh     nh     vss    vss    sg13_hv_nmos  w=4u l=1u ng=1       $ hv reference diode
xrtfp  vdd33  tfcp   vss           rppd          w=1u l=2.65u         $ 750 Ohm x 200 uA: 0.15 V off the follower's Vce
xqtfp  tfcp   ckp    tfep   vss    npn13G2       Nx=1                 $ clock follower
xrtsp  tfep   tcsp   vss           rppd          w=1u l=1.67u         $ 500 Ohm x 200 uA: 0.1 V extra shift
xmtfp  tcsp   nh     vss    vss    sg13_hv_nmos  w=8u l=1u ng=2       $ 200 uA
xrtfn  vdd33  tfcn   vss           rppd          w=1u l=2.65u         $ as xrtfp
xqtfn  tfcn   ckn    tfen   vss    npn13G2       Nx=1                 $ as xqtfp
xrtsn  tfen   tcsn   vss           rppd          w=1u l=1.67u         $ as xrtsp
xmtfn  tcsn   nh     vss    vss    sg13_hv_nmos  w=8u l=1u ng=2       $ as xmtfp
xrtqp  vdd33  qdp    vss           rppd          w=1u l=3.62u         $ 1 kOhm x 300 uA = 0.3 V swing
xrtqn  vdd33  qdn    vss           rppd          w=1u l=3.62u         $ as xrtqp
xqt1   qdn    qp     ttr    vss    npn13G2       Nx=1                 $ track pair: q+ pulls qd- low
xqt2   qdp    qn     ttr    vss    npn13G2       Nx=1                 $ track pair
xqt3   qdn    qdp    tho    vss    npn13G2       Nx=1                 $ hold pair, cross-coupled from collectors
xqt4   qdp    qdn    tho    vss    npn13G2       Nx=1                 $ hold pair
xqt5   ttr    tcsn   tt     vss    npn13G2       Nx=1                 $ clock low (ck- high): track
xqt6   tho    tcsp   tt     vss    npn13G2       Nx=1                 $ clock high: hold
xmtt   tt     nh     vss    vss    sg13_hv_nmos  w=12u l=1u ng=2      $ 300 uA

*---- CML to CMOS, clock channel -----------------------------------------------
xqck1  vdd33  qdn    cke1   vss    npn13G2       Nx=1                 $ follower, 60 uA set by the divider below
xqck2  vdd33  qdp    cke2   vss    npn13G2       Nx=1                 $ follower
xrc11  cke1   ckd1   vss           rppd          w=0.5u l=41u         $ R1 21 kOhm (about 508 Ohm/um at w = 0.5 um, plus heads)
xrc12  ckd1   vss    vss           rppd          w=0.5u l=29.6u       $ R2 15.2 kOhm: ratio 0.42, about 0.9 V common mode
xcc11  cke1   ckd1                 cap_cmim      w=4.9u l=4.9u        $ C1 36 fF: R1 C1 = R2 C2 (flat divider)
xcc12  ckd1   vss                  cap_cmim      w=5.5u l=5.5u        $ C2 45 fF + 5 fF of gate
xrc21  cke2   ckd2   vss           rppd          w=0.5u l=41u         $ as xrc11
xrc22  ckd2   vss    vss           rppd          w=0.5u l=29.6u       $ as xrc12
xcc21  cke2   ckd2                 cap_cmim      w=4.9u l=4.9u        $ as xcc11
xcc22  ckd2   vss                  cap_cmim      w=5.5u l=5.5u        $ as xcc12
xnc1   cka    ckd1   ckcs   vss    sg13_lv_nmos  w=4u l=0.13u ng=1    $ input pair, 50 uA each side; wide for headroom at ss -40 C
xnc2   ckb    ckd2   ckcs   vss    sg13_lv_nmos  w=4u l=0.13u ng=1    $ input pair
xnct   ckcs   nb     vss    vss    sg13_lv_nmos  w=2u l=1u ng=1       $ tail 100 uA (mirror of nb)
xpc1   cka    cka    vdd    vdd    sg13_lv_pmos  w=2u l=0.13u ng=1    $ mirror load, diode side
xpc2   ckb    cka    vdd    vdd    sg13_lv_pmos  w=2u l=0.13u ng=1    $ mirror load, output side: ckb high when qd is low
xic1   ckc    ckb    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u ng=1    $ inverter (restores levels)
xic2   ckc    ckb    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1  $ inverter
xic3   ck_cmos ckc    vdd    vdd    sg13_lv_pmos  w=2u l=0.13u ng=1   $ inverter, drives cell 3 and the prescaler
xic4   ck_cmos ckc    vss    vss    sg13_lv_nmos  w=1u l=0.13u ng=1   $ inverter

*---- CML to CMOS, fdiv channel ------------------------------------------------
xqfd1  vdd33  fdp    fde1   vss    npn13G2       Nx=1                 $ follower, 60 uA
xqfd2  vdd33  fdn    fde2   vss    npn13G2       Nx=1                 $ follower
xrf11  fde1   fdd1   vss           rppd          w=0.5u l=41u         $ R1
xrf12  fdd1   vss    vss           rppd          w=0.5u l=29.6u       $ R2
xcf11  fde1   fdd1                 cap_cmim      w=4.9u l=4.9u        $ C1
xcf12  fdd1   vss                  cap_cmim      w=5.5u l=5.5u        $ C2
xrf21  fde2   fdd2   vss           rppd          w=0.5u l=41u         $ R1
xrf22  fdd2   vss    vss           rppd          w=0.5u l=29.6u       $ R2
xcf21  fde2   fdd2                 cap_cmim      w=4.9u l=4.9u        $ C1
xcf22  fdd2   vss                  cap_cmim      w=5.5u l=5.5u        $ C2
xnf1   fda    fdd1   fdcs   vss    sg13_lv_nmos  w=4u l=0.13u ng=1    $ input pair
xnf2   fdb    fdd2   fdcs   vss    sg13_lv_nmos  w=4u l=0.13u ng=1    $ input pair
xnft   fdcs   nb     vss    vss    sg13_lv_nmos  w=4u l=1u ng=1       $ tail 200 uA: the one-period pulse must clear the inverter at ss, -40 C
xpf1   fda    fda    vdd    vdd    sg13_lv_pmos  w=2u l=0.13u ng=1    $ mirror load, diode side
xpf2   fdb    fda    vdd    vdd    sg13_lv_pmos  w=4u l=0.13u ng=1    $ mirror gain 2: fdb rises fast, and stays low at rest
xif1   fdc    fdb    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u ng=1    $ inverter
xif2   fdc    fdb    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1  $ inverter
xif3   fdr    fdc    vdd    vdd    sg13_lv_pmos  w=1u l=0.13u ng=1    $ inverter: fdr = raw pulse, high with fd
xif4   fdr    fdc    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1  $ inverter
* fdiv stretch: fdr high pulls fx low at once, then the weak PMOS recharges it over 1 to
* 2 ns, so the rising edge keeps its timing and the high time grows.
xsf1   fx     fdr    vss    vss    sg13_lv_nmos  w=1u l=0.13u ng=1    $ strong pull-down: keeps the rising edge fast
xsf2   fx     fdr    vdd    vdd    sg13_lv_pmos  w=0.3u l=1u ng=1     $ weak pull-up: sets the stretch with xsf3
xsf3   fx     vss                  cap_cmim      w=3.2u l=3.2u        $ 15 fF: with xsf2, fdiv high about 1.85 ns at tt, 1.3 to 2.5 ns over the corners
xif5   fy     fx     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u ng=1    $ inverter
xif6   fy     fx     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1  $ inverter
xif7   fz     fy     vdd    vdd    sg13_lv_pmos  w=2u l=0.13u ng=1    $ inverter
xif8   fz     fy     vss    vss    sg13_lv_nmos  w=1u l=0.13u ng=1    $ inverter
xif9   fdiv   fz     vdd    vdd    sg13_lv_pmos  w=6u l=0.13u ng=2    $ output driver: M register, PFD, logic clock
xif10  fdiv   fz     vss    vss    sg13_lv_nmos  w=3u l=0.13u ng=2    $ output driver

*---- CMOS to CML, mod path into cell 2 ----------------------------------------
xim1   mob    mo_cmos vdd    vdd    sg13_lv_pmos  w=2u l=0.13u ng=1   $ complement of mo
xim2   mob    mo_cmos vss    vss    sg13_lv_nmos  w=1u l=0.13u ng=1   $ complement of mo
xnm1   mxa    mo_cmos mcs    vss    sg13_lv_nmos  w=4u l=0.13u ng=1   $ steering pair: mo high -> current to mon
xnm2   mxb    mob    mcs    vss    sg13_lv_nmos  w=4u l=0.13u ng=1    $ steering pair
xnmt   mcs    nb     vss    vss    sg13_lv_nmos  w=6u l=1u ng=1       $ tail 300 uA (3 x reference)
xhm1   mon    vcas   mxa    vss    sg13_hv_nmos  w=6u l=0.5u ng=1     $ cascode: holds the lv drain near 1 V
xhm2   mop    vcas   mxb    vss    sg13_hv_nmos  w=6u l=0.5u ng=1     $ cascode
xrm1   vdd33  mop    vss           rppd          w=1u l=3.6u          $ 1 kOhm x 300 uA = 0.3 V swing
xrm2   vdd33  mon    vss           rppd          w=1u l=3.6u          $ as xrm1

*---- CMOS to CML, M[0] and M[1] -----------------------------------------------
xi01   m0b    m0     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u ng=1    $ complement of m0
xi02   m0b    m0     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1  $ complement of m0
xn01   m0xa   m0     m0cs   vss    sg13_lv_nmos  w=2u l=0.13u ng=1    $ steering pair: m0 high -> m0n low
xn02   m0xb   m0b    m0cs   vss    sg13_lv_nmos  w=2u l=0.13u ng=1    $ steering pair
xn0t   m0cs   nb     vss    vss    sg13_lv_nmos  w=2u l=1u ng=1       $ tail 100 uA
xh01   m0n    vcas   m0xa   vss    sg13_hv_nmos  w=2u l=0.5u ng=1     $ cascode
xh02   m0p    vcas   m0xb   vss    sg13_hv_nmos  w=2u l=0.5u ng=1     $ cascode
xr01   vdd33  m0p    vss           rppd          w=1u l=11.4u         $ 3 kOhm x 100 uA = 0.3 V
xr02   vdd33  m0n    vss           rppd          w=1u l=11.4u         $ as xr01
xi11   m1b    m1     vdd    vdd    sg13_lv_pmos  w=1u l=0.13u ng=1    $ complement of m1
xi12   m1b    m1     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1  $ complement of m1
xn11   m1xa   m1     m1cs   vss    sg13_lv_nmos  w=2u l=0.13u ng=1    $ steering pair
xn12   m1xb   m1b    m1cs   vss    sg13_lv_nmos  w=2u l=0.13u ng=1    $ steering pair
xn1t   m1cs   nb     vss    vss    sg13_lv_nmos  w=2u l=1u ng=1       $ tail 100 uA
xh11   m1n    vcas   m1xa   vss    sg13_hv_nmos  w=2u l=0.5u ng=1     $ cascode
xh12   m1p    vcas   m1xb   vss    sg13_hv_nmos  w=2u l=0.5u ng=1     $ cascode
xr11   vdd33  m1p    vss           rppd          w=1u l=11.4u         $ 3 kOhm x 100 uA
xr12   vdd33  m1n    vss           rppd          w=1u l=11.4u         $ as xr11

*---- estimated wire loads -----------------------------------------------------
* Block about 50 x 40 um: 2 fF plus 0.2 fF/um on each internal net, 8 fF on the nets
* that leave it.
cw1    ck_cmos vss    10f                                             $ estimated wire load: cell 3 and the prescaler
cw2    fdiv   vss    10f                                              $ estimated wire load: PFD, M register and clock tree
cw3    mop    vss    8f                                               $ estimated wire load: cell 2
cw4    mon    vss    8f                                               $ estimated wire load: cell 2
cw5    m0p    vss    8f                                               $ estimated wire load: cell 1
cw6    m0n    vss    8f                                               $ estimated wire load: cell 1
cw7    m1p    vss    8f                                               $ estimated wire load: cell 2
cw8    m1n    vss    8f                                               $ estimated wire load: cell 2
cw9    cke1   vss    4f                                               $ estimated wire load
cw10   cke2   vss    4f                                               $ estimated wire load
cw11   fde1   vss    4f                                               $ estimated wire load
cw12   fde2   vss    4f                                               $ estimated wire load
cw13   ckd1   vss    4f                                               $ estimated wire load
cw14   ckd2   vss    4f                                               $ estimated wire load
cw15   fdd1   vss    4f                                               $ estimated wire load
cw16   fdd2   vss    4f                                               $ estimated wire load
cw17   vcas   vss    4f                                               $ estimated wire load
cw18   nb     vss    4f                                               $ estimated wire load
cw19   cka    vss    3f                                               $ estimated wire load
cw20   ckb    vss    3f                                               $ estimated wire load
cw21   ckc    vss    3f                                               $ estimated wire load
cw22   fda    vss    3f                                               $ estimated wire load
cw23   fdb    vss    3f                                               $ estimated wire load
cw24   fdc    vss    3f                                               $ estimated wire load
cw25   fdr    vss    3f                                               $ estimated wire load
cw26   fy     vss    3f                                               $ estimated wire load
cw27   fz     vss    3f                                               $ estimated wire load
cw28   mob    vss    3f                                               $ estimated wire load
cw29   m0b    vss    3f                                               $ estimated wire load
cw30   m1b    vss    3f                                               $ estimated wire load
cw31   ckcs   vss    2f                                               $ estimated wire load
cw32   fdcs   vss    2f                                               $ estimated wire load
cw33   mcs    vss    2f                                               $ estimated wire load
cw34   m0cs   vss    2f                                               $ estimated wire load
cw35   m1cs   vss    2f                                               $ estimated wire load
cw36   mxa    vss    2f                                               $ estimated wire load
cw37   mxb    vss    2f                                               $ estimated wire load
cw38   m0xa   vss    2f                                               $ estimated wire load
cw39   m0xb   vss    2f                                               $ estimated wire load
cw40   m1xa   vss    2f                                               $ estimated wire load
cw41   m1xb   vss    2f                                               $ estimated wire load
cw42   qdp    vss    4f                                               $ estimated wire load: latch to the clock followers
cw43   qdn    vss    4f                                               $ estimated wire load: latch to the clock followers
cw44   tcsp   vss    4f                                               $ estimated wire load: four clock bases
cw45   tcsn   vss    4f                                               $ estimated wire load: four clock bases
cw46   tfep   vss    2f                                               $ estimated wire load
cw47   tfen   vss    2f                                               $ estimated wire load
cw48   ttr    vss    2f                                               $ estimated wire load
cw49   tho    vss    2f                                               $ estimated wire load
cw50   tt     vss    2f                                               $ estimated wire load
cw51   nh     vss    4f                                               $ estimated wire load: three tails
.ends lvlshift
