* cml23.sp: npn13G2 CML 2/3 cell, dividers 1 and 2
*-------------------------------------------------------------------------------
.subckt cml23 ckp ckn mip min pp pn mop mon op on ibias vdd33 vss

* Latches on ck: master (open while ck low) D = NOR(q, s); slave (open while ck high) D = m,
* out q = op/on; mod (open while ck low) D = AND(mi, q), out mo; swallow (open while ck high)
* D = AND(mo, p), out s.
* Upper pairs are driven straight from collectors and lower pairs through one emitter
* follower, so an off device holds one Vbe, never two (BVCEO 1.4 V). Tails mirror the 50 uA
* sourced into ibias. Loads are rppd, about 257 Ohm/um at w = 1 um plus 70 Ohm of heads.

*---- bias mirror --------------------------------------------------------------
xmd    ibias  ibias  vss    vss    sg13_hv_nmos  w=2u l=1u ng=1       $ reference diode, 50 uA at about 1.3 V

*---- clock followers ----------------------------------------------------------
xrcfp  vdd33  cfcp   vss           rppd          w=1u l=2.65u         $ 750 Ohm x 200 uA: 0.15 V off the follower's Vce
xqcfp  cfcp   ckp    cfep   vss    npn13G2       Nx=1                 $ clock follower, 200 uA drives four clock bases
xrcsp  cfep   cksp   vss           rppd          w=1u l=1.67u         $ 500 Ohm x 200 uA: 0.1 V extra shift (lower Vcb reverse)
xmcfp  cksp   ibias  vss    vss    sg13_hv_nmos  w=8u l=1u ng=2       $ 4 x 50 uA = 200 uA
xrcfn  vdd33  cfcn   vss           rppd          w=1u l=2.65u         $ as xrcfp
xqcfn  cfcn   ckn    cfen   vss    npn13G2       Nx=1                 $ as xqcfp
xrcsn  cfen   cksn   vss           rppd          w=1u l=1.67u         $ as xrcsp
xmcfn  cksn   ibias  vss    vss    sg13_hv_nmos  w=8u l=1u ng=2       $ as xmcfp

*---- input followers, 50 uA each ----------------------------------------------
xrsfc  vdd33  sfc    vss           rppd          w=1u l=2.65u         $ 750 Ohm: keeps the followers' Vce under the limit
xqsfp  sfc    sp     sfep   vss    npn13G2       Nx=1                 $ follower of s+ into G2's lower pair
xrssp  sfep   sfsp   vss           rppd          w=1u l=7.5u          $ 2 kOhm x 50 uA: 0.1 V extra shift
xmsfp  sfsp   ibias  vss    vss    sg13_hv_nmos  w=2u l=1u ng=1       $ 50 uA
xqsfn  sfc    sn     sfen   vss    npn13G2       Nx=1                 $ follower of s-
xrssn  sfen   sfsn   vss           rppd          w=1u l=7.5u          $ as xrssp
xmsfn  sfsn   ibias  vss    vss    sg13_hv_nmos  w=2u l=1u ng=1       $ 50 uA
xqmfp  sfc    mip    mfep   vss    npn13G2       Nx=1                 $ follower of mi+ into G3's lower pair
xrmsp  mfep   mfsp   vss           rppd          w=1u l=7.5u          $ 0.1 V extra shift
xmmfp  mfsp   ibias  vss    vss    sg13_hv_nmos  w=2u l=1u ng=1       $ 50 uA
xqmfn  sfc    min    mfen   vss    npn13G2       Nx=1                 $ follower of mi-
xrmsn  mfen   mfsn   vss           rppd          w=1u l=7.5u          $ as xrmsp
xmmfn  mfsn   ibias  vss    vss    sg13_hv_nmos  w=2u l=1u ng=1       $ 50 uA
xqpfp  sfc    pp     pfep   vss    npn13G2       Nx=1                 $ follower of p+ into G1's lower pair
xrpsp  pfep   pfsp   vss           rppd          w=1u l=7.5u          $ 0.1 V extra shift
xmpfp  pfsp   ibias  vss    vss    sg13_hv_nmos  w=2u l=1u ng=1       $ 50 uA
xqpfn  sfc    pn     pfen   vss    npn13G2       Nx=1                 $ follower of p-
xrpsn  pfen   pfsn   vss           rppd          w=1u l=7.5u          $ as xrpsp
xmpfn  pfsn   ibias  vss    vss    sg13_hv_nmos  w=2u l=1u ng=1       $ 50 uA

*---- gate G2 into the master --------------------------------------------------
xrg2p  vdd33  g2p    vss           rppd          w=1u l=4.4u          $ 1.2 kOhm x 250 uA = 0.3 V swing
xrg2n  vdd33  g2n    vss           rppd          w=1u l=4.4u          $ as xrg2p
xq2a   g2n    on     g2x    vss    npn13G2       Nx=1                 $ !q high: current to g2n (G2 high) when !s too
xq2b   g2p    op     g2x    vss    npn13G2       Nx=1                 $ q high: G2 low
xq2c   g2x    sfsn   g2t    vss    npn13G2       Nx=1                 $ !s high: enables the upper pair
xq2d   g2y    sfsp   g2t    vss    npn13G2       Nx=1                 $ s high: G2 low
xq2e   g2p    vdd33  g2y    vss    npn13G2       Nx=1                 $ shield: holds the lower device's collector one Vbe under vdd33, else its Vce is 2 Vbe
xm2t   g2t    ibias  vss    vss    sg13_hv_nmos  w=10u l=1u ng=2      $ 5 x 50 uA = 250 uA

*---- master latch -------------------------------------------------------------
xrmp   vdd33  mp     vss           rppd          w=1u l=3.62u         $ 1 kOhm x 300 uA = 0.3 V swing
xrmn   vdd33  mn     vss           rppd          w=1u l=3.62u         $ as xrmp
xqm1   mn     g2p    mtr    vss    npn13G2       Nx=1                 $ track pair: D+ pulls m- low
xqm2   mp     g2n    mtr    vss    npn13G2       Nx=1                 $ track pair: D- pulls m+ low
xqm3   mn     mp     mho    vss    npn13G2       Nx=1                 $ hold pair, cross-coupled from collectors
xqm4   mp     mn     mho    vss    npn13G2       Nx=1                 $ hold pair
xqm5   mtr    cksn   mt     vss    npn13G2       Nx=1                 $ clock low (ck- high): track
xqm6   mho    cksp   mt     vss    npn13G2       Nx=1                 $ clock high: hold
xmmt   mt     ibias  vss    vss    sg13_hv_nmos  w=12u l=1u ng=2      $ 6 x 50 uA = 300 uA

*---- slave latch --------------------------------------------------------------
xrqp   vdd33  op     vss           rppd          w=1u l=3.62u         $ 1 kOhm x 300 uA = 0.3 V swing
xrqn   vdd33  on     vss           rppd          w=1u l=3.62u         $ as xrqp
xqs1   on     mp     str    vss    npn13G2       Nx=1                 $ track pair
xqs2   op     mn     str    vss    npn13G2       Nx=1                 $ track pair
xqs3   on     op     sho    vss    npn13G2       Nx=1                 $ hold pair
xqs4   op     on     sho    vss    npn13G2       Nx=1                 $ hold pair
xqs5   str    cksp   st     vss    npn13G2       Nx=1                 $ clock high: track
xqs6   sho    cksn   st     vss    npn13G2       Nx=1                 $ clock low: hold
xmst   st     ibias  vss    vss    sg13_hv_nmos  w=12u l=1u ng=2      $ 300 uA

*---- gate G3 into the mod latch -----------------------------------------------
xrg3p  vdd33  g3p    vss           rppd          w=1u l=4.4u          $ 1.2 kOhm x 250 uA
xrg3n  vdd33  g3n    vss           rppd          w=1u l=4.4u          $ as xrg3p
xq3a   g3n    op     g3x    vss    npn13G2       Nx=1                 $ q high: G3 high when mi too
xq3b   g3p    on     g3x    vss    npn13G2       Nx=1                 $ q low: G3 low
xq3c   g3x    mfsp   g3t    vss    npn13G2       Nx=1                 $ mi high: enables the upper pair
xq3d   g3y    mfsn   g3t    vss    npn13G2       Nx=1                 $ mi low: G3 low
xq3e   g3p    vdd33  g3y    vss    npn13G2       Nx=1                 $ shield: holds the lower device's collector one Vbe under vdd33, else its Vce is 2 Vbe
xm3t   g3t    ibias  vss    vss    sg13_hv_nmos  w=10u l=1u ng=2      $ 250 uA

*---- mod latch ----------------------------------------------------------------
xrop   vdd33  mop    vss           rppd          w=1u l=3.62u         $ 1 kOhm x 300 uA
xron   vdd33  mon    vss           rppd          w=1u l=3.62u         $ as xrop
xqo1   mon    g3p    otr    vss    npn13G2       Nx=1                 $ track pair
xqo2   mop    g3n    otr    vss    npn13G2       Nx=1                 $ track pair
xqo3   mon    mop    oho    vss    npn13G2       Nx=1                 $ hold pair
xqo4   mop    mon    oho    vss    npn13G2       Nx=1                 $ hold pair
xqo5   otr    cksn   ot     vss    npn13G2       Nx=1                 $ clock low: track
xqo6   oho    cksp   ot     vss    npn13G2       Nx=1                 $ clock high: hold
xmot   ot     ibias  vss    vss    sg13_hv_nmos  w=12u l=1u ng=2      $ 300 uA

*---- gate G1 into the swallow latch -------------------------------------------
xrg1p  vdd33  g1p    vss           rppd          w=1u l=4.4u          $ 1.2 kOhm x 250 uA
xrg1n  vdd33  g1n    vss           rppd          w=1u l=4.4u          $ as xrg1p
xq1a   g1n    mop    g1x    vss    npn13G2       Nx=1                 $ mo high: G1 high when p too
xq1b   g1p    mon    g1x    vss    npn13G2       Nx=1                 $ mo low: G1 low
xq1c   g1x    pfsp   g1t    vss    npn13G2       Nx=1                 $ p high: enables the upper pair
xq1d   g1y    pfsn   g1t    vss    npn13G2       Nx=1                 $ p low: G1 low
xq1e   g1p    vdd33  g1y    vss    npn13G2       Nx=1                 $ shield: holds the lower device's collector one Vbe under vdd33, else its Vce is 2 Vbe
xm1t   g1t    ibias  vss    vss    sg13_hv_nmos  w=10u l=1u ng=2      $ 250 uA

*---- swallow latch ------------------------------------------------------------
xrsp   vdd33  sp     vss           rppd          w=1u l=3.62u         $ 1 kOhm x 300 uA
xrsn   vdd33  sn     vss           rppd          w=1u l=3.62u         $ as xrsp
xqw1   sn     g1p    wtr    vss    npn13G2       Nx=1                 $ track pair
xqw2   sp     g1n    wtr    vss    npn13G2       Nx=1                 $ track pair
xqw3   sn     sp     who    vss    npn13G2       Nx=1                 $ hold pair
xqw4   sp     sn     who    vss    npn13G2       Nx=1                 $ hold pair
xqw5   wtr    cksp   wt     vss    npn13G2       Nx=1                 $ clock high: track
xqw6   who    cksn   wt     vss    npn13G2       Nx=1                 $ clock low: hold
xmwt   wt     ibias  vss    vss    sg13_hv_nmos  w=12u l=1u ng=2      $ 300 uA

*---- estimated wire loads -----------------------------------------------------
* Cell about 60 x 40 um: 2 fF plus 0.2 fF/um on each internal net, 8 fF on the clock
* nets and on the outputs that leave the cell.
cw1    cksp   vss    8f                                               $ estimated wire load: clock net, four bases
cw2    cksn   vss    8f                                               $ estimated wire load: clock net, four bases
cw3    op     vss    8f                                               $ estimated wire load: next cell or level shifter
cw4    on     vss    8f                                               $ estimated wire load: next cell or level shifter
cw5    mop    vss    8f                                               $ estimated wire load: previous cell or level shifter
cw6    mon    vss    8f                                               $ estimated wire load: previous cell or level shifter
cw7    mp     vss    4f                                               $ estimated wire load
cw8    mn     vss    4f                                               $ estimated wire load
cw9    sp     vss    4f                                               $ estimated wire load
cw10   sn     vss    4f                                               $ estimated wire load
cw11   g1p    vss    4f                                               $ estimated wire load
cw12   g1n    vss    4f                                               $ estimated wire load
cw13   g2p    vss    4f                                               $ estimated wire load
cw14   g2n    vss    4f                                               $ estimated wire load
cw15   g3p    vss    4f                                               $ estimated wire load
cw16   g3n    vss    4f                                               $ estimated wire load
cw17   sfsp   vss    4f                                               $ estimated wire load
cw18   sfsn   vss    4f                                               $ estimated wire load
cw19   mfsp   vss    4f                                               $ estimated wire load
cw20   mfsn   vss    4f                                               $ estimated wire load
cw21   pfsp   vss    4f                                               $ estimated wire load
cw22   pfsn   vss    4f                                               $ estimated wire load
cw23   cfcp   vss    3f                                               $ estimated wire load
cw24   cfcn   vss    3f                                               $ estimated wire load
cw25   cfep   vss    3f                                               $ estimated wire load
cw26   cfen   vss    3f                                               $ estimated wire load
cw27   sfc    vss    3f                                               $ estimated wire load
cw28   sfep   vss    3f                                               $ estimated wire load
cw29   sfen   vss    3f                                               $ estimated wire load
cw30   mfep   vss    3f                                               $ estimated wire load
cw31   mfen   vss    3f                                               $ estimated wire load
cw32   pfep   vss    3f                                               $ estimated wire load
cw33   pfen   vss    3f                                               $ estimated wire load
cw34   g1x    vss    3f                                               $ estimated wire load
cw35   g1y    vss    3f                                               $ estimated wire load
cw36   g2x    vss    3f                                               $ estimated wire load
cw37   g2y    vss    3f                                               $ estimated wire load
cw38   g3x    vss    3f                                               $ estimated wire load
cw39   g3y    vss    3f                                               $ estimated wire load
cw40   mtr    vss    3f                                               $ estimated wire load
cw41   mho    vss    3f                                               $ estimated wire load
cw42   str    vss    3f                                               $ estimated wire load
cw43   sho    vss    3f                                               $ estimated wire load
cw44   otr    vss    3f                                               $ estimated wire load
cw45   oho    vss    3f                                               $ estimated wire load
cw46   wtr    vss    3f                                               $ estimated wire load
cw47   who    vss    3f                                               $ estimated wire load
cw48   g1t    vss    2.5f                                             $ estimated wire load
cw49   g2t    vss    2.5f                                             $ estimated wire load
cw50   g3t    vss    2.5f                                             $ estimated wire load
cw51   mt     vss    2.5f                                             $ estimated wire load
cw52   st     vss    2.5f                                             $ estimated wire load
cw53   ot     vss    2.5f                                             $ estimated wire load
cw54   wt     vss    2.5f                                             $ estimated wire load
cw55   ibias  vss    2.5f                                             $ estimated wire load
.ends cml23
