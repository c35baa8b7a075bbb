# bias: the pump bench's DC deck settled 2 % off at -40 C

Failure: after the npn of the bias block were split into 25 devices, the pump bench at tt
printed icp_r2_unit_m40_mv 74.3 against 76.3 at 27 C, while the bias block alone and the
pump alone were each flat within 1 % over -40 to 125 C. In that run R2 itself read
5992 Ohm at -40 C, where the same device reads 5924.5 Ohm at -40 C in a deck of its own.

Cause: the DC deck holds three bias blocks; their operating point at -40 C went through the
kit's npn self-heating network, ngspice logged "The temperature limiting function received
NaN", its gmin and source stepping failed, and the transient operating point it fell back to
was not the circuit's (every other deck of that run logged the same message).

Fix: selft=0 on the bias block's npn13G2 (each carries 2 to 8 uA, a few microwatts). The same
deck then converges without a warning: Icp x R2 1.0444, 1.0469, 1.0555 V at -40, 27, 125 C
(tt, code 13), and the 27 C current agrees with the bias block and pump measured apart
(175.1 uA). The earlier pump bench figures, all taken with the message in their logs, were
superseded.
