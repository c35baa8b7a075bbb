# Run B: M bits behind a resistor left the operating point singular

**Failure.** Run B's M[5:0] now reach the divider as the divider bench drives them: the logic's
output delayed by the kit flip-flop's clock to output at the corner, then the flip-flop's
output resistance (3.26 kOhm at tt) and 8 fF of wire on each bit. The first run at tt with
that source stopped in the operating point's temperature sweep, the deck solved with the
divider left out. ngspice reported "singular matrix: check node md0", and gmin and source
stepping then failed.

**Cause.** That deck drops the logic's bridges, so each bit's resistor and wire capacitor
formed an island with no DC path. Before, the bits had no element in that deck, and the sweep
solved.

**Fix.** The sweep's deck drops the bits' resistors and wire capacitors with the bridges. The
transient's operating point keeps them, driven by the bridge. At tt the sweep then solved in
41 s and the loop deck started from it (run build/loopb/probe).
