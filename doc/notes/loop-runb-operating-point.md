# Run B: the whole loop's operating point with the divider powered

**Failure.** Run B must start from the operating point with the bias up, since the bias takes
0.3 to 1 us to start from a supply ramp. The first deck therefore held vdd33 and vdd at their
values from the start and raised only the divider's own pins, vdd33d and vddd, from 0 V over
0.5 ns. Its transient stopped at the first time step ("Timestep too small", at 64 fs) after
"The temperature limiting function received NaN" and dynamic gmin stepping in the operating
point. An oscillator count deck with cell 1 on a supply raised from 0 V stopped in the same way.

**Cause.** The oscillator's outputs are biased from its replica near vdd33 - 0.15 V whatever
the divider does. With cell 1 unpowered, its clock followers' base-collector junctions are
forward-biased at the operating point (the count deck's outp sat at 1.23 V). Why the
transient then fails at its first step was not found.

A second deck fed the oscillator and the buffer from vdd33d as well, so that everything on
the clock path rose together. It ran, but the tank's 3.3 V step reached the filter's last
node through the varactor couplings: vc3 rose about 0.5 V above vctrl during the ramp, fell
70 mV below it by 15 ns and was still 25 mV low at 40 ns (band 13, vctrl forced to 0.6 V, tt).
The oscillator's frequency drifted with it, so the loop no longer started in lock.

**First fix, tt only.** Every supply is up at the operating point, divider included. At tt
ngspice found that operating point from a `.nodeset` built from two short decks: the loop
deck's own operating point with an empty divider, and the divider alone powered up from 0 V
over 0.5 ns with its clock held at the oscillator's output level and M at 0, as the loop deck
holds them, run 3 ns. Gmin stepping failed and source stepping converged in about 4,000
iterations (60 to 80 s).

**Failure at slow and fast.** In the CI rehearsal of 2026-12-20, pass 1 at slow (ss, 1.14 V,
3.135 V, 125 C) stopped with "Transient op failed, timestep too small", and at fast (ff,
1.26 V, 3.465 V, -40 C) neither operating point was found. The deck with the divider left out
already failed at both corners. At slow it logged NaN on every node, with ngspice naming the
bias block's xq1a, after dynamic gmin, true gmin and source stepping had failed (2.5 min).
The same deck with a `.nodeset` of the bias block's own operating point at 125 C (which the
bias block alone finds at once) failed in the same way.

**Cause.** Not traced to one device. The deck without the divider converges at 27 C with the
slow corner's models, and at 125 C once it starts close enough, so the failure lies in
Newton's start at the corner's temperature, not in the circuit's having no operating point
there.

**Fix.** `benches/loop_b.py` solves the loop deck without the divider at 27 C and carries it
to the corner's temperature by a DC sweep in steps of at most 7 C, each point starting from
the last (`dc temp 27 125 7`, 18 s at slow in run runb-exp4, and `dc temp 27 -40 -6.7` at
fast). An operating point at 125 C from that sweep's last point as `.nodeset` landed on the
same solution (bias e1 0.55896 V, vforce 0.68958 V, run runb-exp5), so the sweep does not
leave the circuit in a state of its own. A DC sweep of the whole deck, divider included, from
a `.nodeset` of those values and the divider's powered-up state failed already at its 27 C
point at slow. The transient's operating point therefore holds every node at those values with
`.ic` and solves only the devices' internal nodes and the divider's two tail references
(itail_c1, itail_c2). It then converges at once at tt and fast, and after dynamic gmin
stepping at slow. The tail references are left free because the divider's power-up deck ends
before they have charged: at fast itail_c1 stood at 0.82 V at 3 ns and, started there, was
still rising past 1.15 V 6 ns into the loop run (run runb-f3), against 1.19 V when the
operating point solves it (run runb-f6). The `.ic` that held the PFD's reset node low is no
longer needed, because the sweep finds both flip-flops cleared (the bench fails if up or dn is
above 10 % of vdd).

The divider's other nodes are held at the state of its own power-up deck, not at a solved
operating point, so the divider leaves the operating point with fdiv high at every corner and
its first rising edge comes late: 6.7 ns at tt (run runb-t6) and 6.9 ns at slow (run runb-s6,
with the oscillator at 0.58 V peak to peak differential), against 2.9 ns at tt with the
earlier start in the CI rehearsal. With the tail references held as well, slow's first edge
came at 12.0 ns (run runb-s4). Pass 1 therefore runs to 20 ns, so that it holds two divider
edges at tt and slow, and the measured cycles start after 18 ns.

**Later.** Since the wire load on the PFD's `rst` was restored, the PFD's nodes, which the
operating point solves, start from a node set of the PFD's cleared state
(loop-runb-pfd-node-set.md).
