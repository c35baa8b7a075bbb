# Buffer bench: cell 1 on the oscillator's outputs had no usable starting point

**Failure.** The buffer bench wires cell 1 of the divider (cml23) straight to the
oscillator's outputs, beside the buffer. With cell 1 on its own supply ramped from 0 V at
the start of the transient, the operating point converged only through gmin stepping
(after "The temperature limiting function received NaN"), and the transient stopped at its
first step ("Timestep too small", at t = 0.1 ps). It stopped the same way with the bias
block's outputs or ideal references feeding the tails, with the ramp held back by 0.2 ns,
and with `rshunt`. With cell 1 powered from the start the operating point failed outright.
The deck without cell 1 ran.

**Cause.** With its supply at 0 V, cell 1's clock followers have their bases on the
oscillator's outputs (about vdd33 - 0.15 V) and their collectors near 0 V, so their
base-collector junctions carry about a milliampere each at the operating point, through the
kit's self-heating network. That state is not one the transient can step from. With the
supply up, the operating point of a powered cml23 does not converge on this ngspice
(vco-bench-op.md).

**Fix.** Cell 1 sits on the shared vdd33 from the start. A short run of cell 1 alone (its
supply and reference ramped over 1 ns, both clock inputs tied at the common mode, 6 ns)
gives a settled state, and every node of cell 1 in the bench deck gets that voltage as an
`.ic`. The operating point then converges with those nodes held, and they are released at
the first step. Cell 1 divides by 2 from there (cell1_ratio = 2 at tt). No switch and no
ideal reference sit in the bench deck. The bias block's outputs feed the oscillator, cell 1
and the buffer.
