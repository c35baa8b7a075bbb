# Run B: the PFD's down flip-flop set at the first time step

**Failure.** Run B from the predicted lock state (runs build/loopb/first/slow and
build/loopb/first/fast) lost lock after the force path opened. vctrl fell from 0.64 V at 12 ns
to 0.26 V by 60 ns at slow (0.17 V at fast) while vc2 stayed near its start, and the
oscillator ran 15,000 ppm slow. The bench failed on its first measured cycle, 0.205 ns and
0.300 ns off the predicted phase, and correction_ratio read 0.644 and 0.545. The same code at
tt (build/loopb/first/tt) held lock and read 0.976.

**Cause.** The PFD paired each divider edge with the next reference edge. Each up pulse
lasted about 0.5 ns from the reference edge, and the pump sank its down current from each
divider edge to the next reference edge. The down flip-flop was already set at the start.
The transient's operating point holds every node at the values of a DC sweep of the deck
without the divider. In that sweep fdiv floats low, so the flip-flop's internal clock nodes
(xfd.clkpos near 0 V) sit at their clock-low state, while the transient starts with fdiv high
from the divider's own power-up deck. Released from the held values, the flip-flop took the
step as a rising clock edge. A 0.3 ns run of the slow deck shows qd rising to 0.93 V
(build/loopb/op-a). The sweep's check that up and dn are low cannot see this, because it reads
the sweep, not the transient. At tt the latch happened to resolve the other way.

**Fix.** The operating point leaves the PFD's nodes free and holds its reset node low, as the
pump bench does (pump-pfd-initial-state.md). The same 0.3 ns run then keeps qd below 1 uV
(build/loopb/op-b).
