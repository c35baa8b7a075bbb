# Run A left the force path with the PFD reading the wrong side

**Failure.** In the first run A at tt the MASH was held in reset until the force path was
released, with the reference placed 3 ns ahead of the divider (the locked 2 ns and the 1 ns
phase error). On release vctrl fell from 0.665 V to 0.25 V within 100 ns and the loop then
pulled in from there, 10500 ppm off after 0.4 us.

**Cause.** With the MASH in reset the divider counts N_int = 25, so fdiv runs 0.76 % faster
than the reference and gains 60 ps on it each cycle. A tri-state PFD whose divider input keeps
gaining stays in the state that pairs each divider edge with the next reference edge: at
release it read the divider 5 ns early instead of 3 ns late, and the pump's down current
stayed on for most of each cycle.

**Fix.** The bench lets the MASH out of reset after the divider's second edge, about 80 ns
before the release, and places the reference from a first pass: 3 ns ahead of the divider's
mean phase under force. The PFD has since gained a `rst` input that holds both flip-flops
cleared. Run A and run B hold it with the force path and release both, with the bleed, on the
reference's falling edge, which falls between the placed divider edge and the next reference
edge. The PFD then pairs each reference edge with the divider edge after it from the start.
Before the `rst` input, the benches held the PFD's internal reset node low at the operating
point and run B answered an early divider edge with a lone reference pulse. The start-up
sequencer must release in the same way.
