# cml23: first netlist had base and collector swapped

Failure: the first operating point of the CML 2/3 cell had its latch outputs stuck near the
common mode, the clock followers carrying 770 uA instead of 200 uA and the latch tails
starved (bases of the clock pairs at 1.9 V, their emitters 0.05 V below).

Cause: the latch and gate transistors were written base first; the kit's npn13G2 takes
collector, base, emitter, substrate. Every upper and clock device was wired with base and
collector exchanged (the followers and the gates' lower pairs were right).

Fix: the order c b e bn on every device, and the logic checked line by line against the
cell's equations. The cell alone then divided by 2 and 3 at 3.5 GHz (tt, slow) and at
6 GHz (slow, fast), from an ngspice deck of the cell alone.
