* divider: the Epicycle-Tx programmable divider, a level above the leaf blocks (it only
* instantiates). Moduli 16..63 from plain binary M[5:0] (the plan uses 17..33): cell i takes
* p = M[i-1], cell 5's extension is M[5] (R5). Cells 1 and 2 are npn13G2 CML (cml23), the
* level shifter (lvlshift) brings cell 2's clock down to 1.2 V CMOS for cells 3 to 5 (tspc23)
* and the prescaler, and cell 3's mod out back up to cell 2. fdiv is cell 1's mod out through
* the level shifter (R6): the divider output to the PFD and the logic's clock clk_div, on
* which the M register (kit flip-flops) is clocked; the count latency is one output cycle
* (the value loaded at one fdiv rising edge sets the cycle that starts at the next one).
* ck4 is the level shifter's CMOS clock (fvco/4 while M[1:0] = 00), q[2:0] the prescaler.
* Epicycle-Tx architecture, sections "Frequency plan" and "Blocks, ports and budgets".
.subckt divider inp inn m0 m1 m2 m3 m4 m5 fdiv ck4 cnt_en q0 q1 q2 ibias1 ibias2 vdd33 vdd vss
* cell 1: VCO in, mod in from cell 2, p = M[0]; its mod out is fdiv (before the level shifter)
xc1 inp inn mo2p mo2n m0p m0n fdp fdn o1p o1n ibias1 vdd33 vss cml23
* cell 2: cell 1's clock in, mod in from cell 3 through the level shifter, p = M[1]
xc2 o1p o1n mi2p mi2n m1p m1n mo2p mo2n o2p o2n ibias2 vdd33 vss cml23
* level shifter: cell 2's clock down (ck4), fdiv down, cell 3's mod out up, M[1:0] up
xls o2p o2n ck4 fdp fdn fdiv mo3 mi2p mi2n m0 m1 m0p m0n m1p m1n vdd33 vdd vss lvlshift
* cells 3 and 4: TSPC, extension tied active
xc3 ck4 mo4 m2 vdd o3 mo3 vdd vss tspc23
xc4 o3 mo5 m3 vdd o4 mo4 vdd vss tspc23
* cell 5: last cell (mod in tied active), extension M[5]; held while M[5] = 0 (R5)
xc5 o4 vdd m4 m5 o5 mo5 vdd vss tspc23
* count prescaler on ck4
xpre ck4 cnt_en q0 q1 q2 vdd vss prescaler
.ends divider
