* Ideal bias for the loop bench's first closure (benches only): 50 uA into each consumer,
* vforce 0.6 V.
.subckt bias en iref_cp itail_vco itail_c1 itail_c2 itail_buf vforce vdd33 vdd vss
i1 vdd33 iref_cp 50u
i2 vdd33 itail_vco 50u
i3 vdd33 itail_c1 50u
i4 vdd33 itail_c2 50u
i5 vdd33 itail_buf 50u
vf vforce vss 0.6
.ends bias
