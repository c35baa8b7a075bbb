# The band bank took tens of nanoseconds to switch

**Failure.** The oscillator bench steps every band in one transient. In scratch runs at tt
(0.35 V, band steps 0 to 1 and 15 to 16 and back) the first bank did not follow its bits in
time. When b0 rose, the switch gate fell from 3.3 to 0.15 V over about 7 ns, and the frequency
moved only 5 ns after the step. When b0 fell, the gate had reached only 1.8 V 11 ns later.
Once the gates were driven, the frequency still crept after each band step with a time
constant of about 1.75 ns: 5.6 ns after the step from band 16 to band 15 it read 1.8 MHz short
of its final value.

**Cause.** Each switch gate hung on the level shift's output. The 1 um pull-down, with 1.2 V on
its gate, and the weak pull-up (0.3 um by 4 um, a few uA) charged the gates of up to sixteen
40 um switches. The unit resistors (20 kOhm) took an out unit's nodes from 0 V to vdd33 and
back, so after a step the switches' junction capacitance, and the on resistance of switches
turned on with their nodes still high, relaxed with 20 kOhm times the unit's node capacitance.

**Fix.** Each bit now has a level shift with a 4 um pull-down and a 0.5 um by 1 um pull-up, an
inverter to vdd33 and a gate driver of one 2u/1u inverter a switch. The unit resistors go to
vss, so an out unit's nodes rest at 0 V, as an in unit's do, and a band step moves no bias.
The tank's swing on an out unit's node is about 0.2 V peak, so its junctions stay off at zero
bias. In the same scratch runs the switch gates settle within 1 ns (falling) and 2 ns
(rising) for bit 4, and after the step from band 16 to band 15 the frequency read 3.9, 2.3,
1.3 and 0.35 MHz short of its final value 3.9, 4.5, 5.2 and 5.8 ns after the step. An out
unit's junctions at zero bias hold more capacitance than when reverse-biased, so band 15 at
0.35 V moved from 3.0943 to 3.0722 GHz and each band step is a little smaller.
