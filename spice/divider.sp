* divider.sp: programmable divider 16 to 63, cells, level shifter, prescaler
*-------------------------------------------------------------------------------
.subckt divider inp inn m0 m1 m2 m3 m4 m5 fdiv ck4 cnt_en q0 q1 q2 q3 q4 ibias1 ibias2 vdd33 vdd vss

* Cell i takes p = M[i-1] and cell 5's extension is M[5]. fdiv is cell 1's mod out through
* the level shifter: it clocks the M register, so a modulus loaded at one fdiv edge sets
* the output cycle that starts at the next one.

*---- CML cells ---------------------------------------------------------------
xc1  inp   inn   mo2p mo2n m0p m0n fdp  fdn  o1p o1n ibias1 vdd33 vss cml23
xc2  o1p   o1n   mi2p mi2n m1p m1n mo2p mo2n o2p o2n ibias2 vdd33 vss cml23

*---- level shifter -----------------------------------------------------------
* Cell 3 counts on cell 2's output falling, retimed by half a clock period of cell 2 in the
* level shifter, so its mod pulse reaches cell 2 in the middle of cell 2's read window at
* every corner (divider-mod-window.md).
xls  o2p o2n o1p o1n ck4 fdp fdn fdiv mo3 mi2p mi2n m0 m1 m0p m0n m1p m1n vdd33 vdd vss lvlshift

*---- TSPC cells --------------------------------------------------------------
xc3  ck4   mo4   m2   vdd  o3  mo3  vdd vss tspc23
xc4  o3    mo5   m3   vdd  o4  mo4  vdd vss tspc23
xc5  o4    vdd   m4   m5   o5  mo5  vdd vss tspc23

*---- count prescaler ---------------------------------------------------------
xpre ck4   cnt_en q0  q1   q2  q3  q4  vdd  vss prescaler
.ends divider
