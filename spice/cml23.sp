* cml23: npn13G2 CML 2/3 cell of the Epicycle-Tx divider (cells 1 and 2).
*
* Divides its clock by 2, or by 3 once per division cycle when p = 1 and mod-in is active
* (Vaucher-style; Epicycle-Tx architecture, sections "Frequency plan" and "Blocks, ports and
* budgets"). Logic, all latches on the cell's clock ck:
*   master  (open while ck low)  D = NOR(q, s)        q-slave (open while ck high) D = master
*   mod     (open while ck low)  D = AND(mi, q) -> mo  swallow (open while ck high) D = AND(mo, p)
* so q (= op/on) runs high one ck period and low one or, after a swallow, two; mo is high for
* one ck period, starting half a period after q rises while mi is high; p is read when the
* swallow latch closes, one ck period after mo rises.
*
* Levels (R9): every latch and gate has two levels only. The upper pairs are driven straight
* from collectors (CML level: high vdd33, low vdd33 - 0.3 V), so an off upper device holds
* one Vbe, never two. The lower pairs (clock, and the second input of each gate) are driven
* through one emitter follower each, which shifts them down one Vbe plus 0.1 V (the resistor
* in the follower's emitter) so that the lower devices keep about 0.1 V of reverse
* base-collector bias. In each gate the lower device that bypasses the upper pair reaches the
* output through a shield npn with its base on vdd33, so it too holds one Vbe, not two.
* Tails are sg13_hv_nmos mirrored from ibias (50 uA sourced into the pin by the bias block);
* followers have a collector resistor that keeps Vce under 1.4 V.
* Loads are rppd (about 257 Ohm per um of length at w = 1 um, plus 70 Ohm of heads).
*
* Currents (typical, 50 uA into ibias): four latches 300 uA, three gates 250 uA, two clock
* followers 200 uA, six input followers 50 uA: about 2.65 mA from vdd33 per cell.
.subckt cml23 ckp ckn mip min pp pn mop mon op on ibias vdd33 vss

* ---- bias mirror: ibias is the diode; every tail mirrors it (L = 1 um for output resistance)
xmd ibias ibias vss vss sg13_hv_nmos w=2u l=1u ng=1 $ reference diode, 50 uA at about 1.3 V

* ---- clock followers: ck (CML level) down one Vbe + 0.1 V into the clock pairs
xrcfp vdd33 cfcp vss rppd w=1u l=2.65u $ 750 Ohm x 200 uA: 0.15 V off the follower's Vce
xqcfp cfcp ckp cfep vss npn13G2 Nx=1 $ clock follower, 200 uA drives four clock bases
xrcsp cfep cksp vss rppd w=1u l=1.67u $ 500 Ohm x 200 uA: 0.1 V extra shift (lower Vcb reverse)
xmcfp cksp ibias vss vss sg13_hv_nmos w=8u l=1u ng=2 $ 4 x 50 uA = 200 uA
xrcfn vdd33 cfcn vss rppd w=1u l=2.65u $ as rcfp
xqcfn cfcn ckn cfen vss npn13G2 Nx=1 $ as xqcfp
xrcsn cfen cksn vss rppd w=1u l=1.67u $ as rcsp
xmcfn cksn ibias vss vss sg13_hv_nmos w=8u l=1u ng=2 $ as xmcfp

* ---- input followers (swallow latch output s, mod-in mi, program p), 50 uA each
xrsfc vdd33 sfc vss rppd w=1u l=2.65u $ 750 Ohm: keeps the followers' Vce under the limit
xqsfp sfc sp sfep vss npn13G2 Nx=1 $ follower of s+ into G2's lower pair
xrssp sfep sfsp vss rppd w=1u l=7.5u $ 2 kOhm x 50 uA: 0.1 V extra shift
xmsfp sfsp ibias vss vss sg13_hv_nmos w=2u l=1u ng=1 $ 50 uA
xqsfn sfc sn sfen vss npn13G2 Nx=1 $ follower of s-
xrssn sfen sfsn vss rppd w=1u l=7.5u $ as rssp
xmsfn sfsn ibias vss vss sg13_hv_nmos w=2u l=1u ng=1 $ 50 uA
xqmfp sfc mip mfep vss npn13G2 Nx=1 $ follower of mi+ into G3's lower pair
xrmsp mfep mfsp vss rppd w=1u l=7.5u $ 0.1 V extra shift
xmmfp mfsp ibias vss vss sg13_hv_nmos w=2u l=1u ng=1 $ 50 uA
xqmfn sfc min mfen vss npn13G2 Nx=1 $ follower of mi-
xrmsn mfen mfsn vss rppd w=1u l=7.5u $ as rmsp
xmmfn mfsn ibias vss vss sg13_hv_nmos w=2u l=1u ng=1 $ 50 uA
xqpfp sfc pp pfep vss npn13G2 Nx=1 $ follower of p+ into G1's lower pair
xrpsp pfep pfsp vss rppd w=1u l=7.5u $ 0.1 V extra shift
xmpfp pfsp ibias vss vss sg13_hv_nmos w=2u l=1u ng=1 $ 50 uA
xqpfn sfc pn pfen vss npn13G2 Nx=1 $ follower of p-
xrpsn pfen pfsn vss rppd w=1u l=7.5u $ as rpsp
xmpfn pfsn ibias vss vss sg13_hv_nmos w=2u l=1u ng=1 $ 50 uA

* ---- G2 = NOR(q, s) = AND(!q, !s) into the master: upper !q (straight), lower !s (follower)
xrg2p vdd33 g2p vss rppd w=1u l=4.4u $ 1.2 kOhm x 250 uA = 0.3 V swing
xrg2n vdd33 g2n vss rppd w=1u l=4.4u $ as rg2p
xq2a g2n on g2x vss npn13G2 Nx=1 $ !q high: current to g2n (G2 high) when !s too
xq2b g2p op g2x vss npn13G2 Nx=1 $ q high: G2 low
xq2c g2x sfsn g2t vss npn13G2 Nx=1 $ !s high: enables the upper pair
xq2d g2y sfsp g2t vss npn13G2 Nx=1 $ s high: G2 low
xq2e g2p vdd33 g2y vss npn13G2 Nx=1 $ shield: keeps the lower device's collector one Vbe under vdd33 (else Vce = 2 Vbe, R9)
xm2t g2t ibias vss vss sg13_hv_nmos w=10u l=1u ng=2 $ 5 x 50 uA = 250 uA

* ---- master latch (open while ck low): D = G2, out m
xrmp vdd33 mp vss rppd w=1u l=3.62u $ 1 kOhm x 300 uA = 0.3 V swing
xrmn vdd33 mn vss rppd w=1u l=3.62u $ as rmp
xqm1 mn g2p mtr vss npn13G2 Nx=1 $ track pair: D+ pulls m- low
xqm2 mp g2n mtr vss npn13G2 Nx=1 $ track pair: D- pulls m+ low
xqm3 mn mp mho vss npn13G2 Nx=1 $ hold pair, cross-coupled from collectors
xqm4 mp mn mho vss npn13G2 Nx=1 $ hold pair
xqm5 mtr cksn mt vss npn13G2 Nx=1 $ clock low (ck- high): track
xqm6 mho cksp mt vss npn13G2 Nx=1 $ clock high: hold
xmmt mt ibias vss vss sg13_hv_nmos w=12u l=1u ng=2 $ 6 x 50 uA = 300 uA

* ---- slave latch (open while ck high): D = m, out q = op/on (the cell's output clock)
xrqp vdd33 op vss rppd w=1u l=3.62u $ 1 kOhm x 300 uA = 0.3 V swing
xrqn vdd33 on vss rppd w=1u l=3.62u $ as rqp
xqs1 on mp str vss npn13G2 Nx=1 $ track pair
xqs2 op mn str vss npn13G2 Nx=1 $ track pair
xqs3 on op sho vss npn13G2 Nx=1 $ hold pair
xqs4 op on sho vss npn13G2 Nx=1 $ hold pair
xqs5 str cksp st vss npn13G2 Nx=1 $ clock high: track
xqs6 sho cksn st vss npn13G2 Nx=1 $ clock low: hold
xmst st ibias vss vss sg13_hv_nmos w=12u l=1u ng=2 $ 300 uA

* ---- G3 = AND(mi, q) into the mod latch: upper q (straight), lower mi (follower)
xrg3p vdd33 g3p vss rppd w=1u l=4.4u $ 1.2 kOhm x 250 uA
xrg3n vdd33 g3n vss rppd w=1u l=4.4u $ as rg3p
xq3a g3n op g3x vss npn13G2 Nx=1 $ q high: G3 high when mi too
xq3b g3p on g3x vss npn13G2 Nx=1 $ q low: G3 low
xq3c g3x mfsp g3t vss npn13G2 Nx=1 $ mi high: enables the upper pair
xq3d g3y mfsn g3t vss npn13G2 Nx=1 $ mi low: G3 low
xq3e g3p vdd33 g3y vss npn13G2 Nx=1 $ shield: keeps the lower device's collector one Vbe under vdd33 (else Vce = 2 Vbe, R9)
xm3t g3t ibias vss vss sg13_hv_nmos w=10u l=1u ng=2 $ 250 uA

* ---- mod latch (open while ck low): D = G3, out mo = mop/mon
xrop vdd33 mop vss rppd w=1u l=3.62u $ 1 kOhm x 300 uA
xron vdd33 mon vss rppd w=1u l=3.62u $ as rop
xqo1 mon g3p otr vss npn13G2 Nx=1 $ track pair
xqo2 mop g3n otr vss npn13G2 Nx=1 $ track pair
xqo3 mon mop oho vss npn13G2 Nx=1 $ hold pair
xqo4 mop mon oho vss npn13G2 Nx=1 $ hold pair
xqo5 otr cksn ot vss npn13G2 Nx=1 $ clock low: track
xqo6 oho cksp ot vss npn13G2 Nx=1 $ clock high: hold
xmot ot ibias vss vss sg13_hv_nmos w=12u l=1u ng=2 $ 300 uA

* ---- G1 = AND(mo, p) into the swallow latch: upper mo (straight), lower p (follower)
xrg1p vdd33 g1p vss rppd w=1u l=4.4u $ 1.2 kOhm x 250 uA
xrg1n vdd33 g1n vss rppd w=1u l=4.4u $ as rg1p
xq1a g1n mop g1x vss npn13G2 Nx=1 $ mo high: G1 high when p too
xq1b g1p mon g1x vss npn13G2 Nx=1 $ mo low: G1 low
xq1c g1x pfsp g1t vss npn13G2 Nx=1 $ p high: enables the upper pair
xq1d g1y pfsn g1t vss npn13G2 Nx=1 $ p low: G1 low
xq1e g1p vdd33 g1y vss npn13G2 Nx=1 $ shield: keeps the lower device's collector one Vbe under vdd33 (else Vce = 2 Vbe, R9)
xm1t g1t ibias vss vss sg13_hv_nmos w=10u l=1u ng=2 $ 250 uA

* ---- swallow latch (open while ck high): D = G1, out s
xrsp vdd33 sp vss rppd w=1u l=3.62u $ 1 kOhm x 300 uA
xrsn vdd33 sn vss rppd w=1u l=3.62u $ as rsp
xqw1 sn g1p wtr vss npn13G2 Nx=1 $ track pair
xqw2 sp g1n wtr vss npn13G2 Nx=1 $ track pair
xqw3 sn sp who vss npn13G2 Nx=1 $ hold pair
xqw4 sp sn who vss npn13G2 Nx=1 $ hold pair
xqw5 wtr cksp wt vss npn13G2 Nx=1 $ clock high: track
xqw6 who cksn wt vss npn13G2 Nx=1 $ clock low: hold
xmwt wt ibias vss vss sg13_hv_nmos w=12u l=1u ng=2 $ 300 uA
.ends cml23
