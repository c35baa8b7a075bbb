* Ideal third-order loop filter for the loop bench's first closure (benches only): the plan's
* values (Epicycle-Tx architecture, findings R14): C1 5 pF, R2 6 kOhm, C2 150 pF, R3 8 kOhm,
* C3 0.2 pF here, the rest of the plan's 1.2 pF being the varactors' input.
.subckt lpf vctrl vc2 vc3 vss
c1 vctrl vss 5p
r2 vctrl vc2 6k
c2 vc2 vss 150p
r3 vctrl vc3 8k
c3 vc3 vss 0.2p
.ends lpf
