* coil: the oscillator's centre-tapped differential coil as a pi model (Epicycle-Tx
* architecture, section "Blocks, ports and budgets"). The kit has no inductor model, so the
* coil stays this model outside any drawn cell.
*   a, b  the coil's ends (the tank's two sides); ct its centre tap (to vdd33 in the VCO);
*   vss   the substrate.
* Differential inductance 1.3 nH (two halves of 0.65 nH, no coupling assumed between them),
* series resistance for Q = 11 at 3.125 GHz (wL/R = 2 pi 3.125G x 0.65n / 1.16 = 11.0),
* oxide capacitance to the substrate split over the ends and the tap.
.subckt coil a b ct vss
la a ma 0.65n          $ half of the 1.3 nH differential inductance
ra ma ct 1.16          $ series loss of that half: Q = 11 at 3.125 GHz
lb b mb 0.65n          $ other half, same as la
rb mb ct 1.16          $ series loss, same as ra
csa a vss 30f          $ end-to-substrate capacitance of a 1.3 nH spiral, one side of the pi
csb b vss 30f          $ the same at the other end
csc ct vss 20f         $ the centre tap's share of the substrate capacitance
.ends coil
