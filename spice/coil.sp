* coil.sp: oscillator's centre-tapped differential coil, pi model
* ==============================================================================

* The kit has no inductor model, so the coil stays this model outside any drawn cell.
* The ends a and b are the tank's two sides, ct goes to vdd33 and vss is the substrate.
* No coupling is assumed between the halves. The coil has no wire of its own beyond its
* ends, so its only wire loads are the tank bus's, placed in the oscillator.
.subckt coil a b ct vss

* halves
la     a     ma    0.65n                             $ half of 1.3 nH differential
ra     ma    ct    1.16                              $ Q = 11 at 3.125 GHz
lb     b     mb    0.65n
rb     mb    ct    1.16

* oxide to substrate
csa    a     vss   30f                               $ end of a 1.3 nH spiral, one side of the pi
csb    b     vss   30f
csc    ct    vss   20f                               $ centre tap's share
.ends coil
