* Epicycle-Tx phase-frequency detector: tri-state, two kit flip-flops and an AND with a delay.
*
* up rises on ref's rising edge, dn on div's; when both are high the AND (nand2 here, active-low
* reset) clears both after the delay cell, so each cycle both outputs pulse for at least the
* reset path (nand + dlygate4sd1 + reset-to-Q): no dead zone. dn's pulse, the shortest, measured
* 443 ps at tt, 622 ps at slow and 323 ps at fast (ngspice deck of the PFD alone, 20 to 30 fF loads).
* up/upb and dn/dnb come from Q and Q_N through equal buffers, so each pair switches together
* (the pump's steering switches are current-steering: a brief overlap of both on is harmless).

.subckt pfd ref div up upb dn dnb vdd vss
xfu qu qun ref vdd rstb vdd vss sg13g2_dfrbp_1 $ up flip-flop: D tied high, clocked by ref
xfd qd qdn div vdd rstb vdd vss sg13g2_dfrbp_1 $ down flip-flop: D tied high, clocked by div
xand nr qu qd vdd vss sg13g2_nand2_1 $ both high: reset request (active low)
xdly rstb nr vdd vss sg13g2_dlygate4sd1_1 $ reset delay cell: sets the minimum pulse width
xbu up qu vdd vss sg13g2_buf_2 $ drives the 20 um steering PMOS gates
xbub upb qun vdd vss sg13g2_buf_2 $ same buffer on the complement: up and upb aligned
xbd dn qd vdd vss sg13g2_buf_2 $ drives the 10 um steering NMOS gates
xbdb dnb qdn vdd vss sg13g2_buf_2 $ same buffer on the complement
.ends pfd
