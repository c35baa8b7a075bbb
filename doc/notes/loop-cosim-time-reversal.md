# Run A stopped on a time reversal in the Icarus shim

**Failure.** The first run A deck at tt stopped about 3 ns after the force path was released,
with "Error: time reversal (1.03072324e-07->1.030374388e-07) in Icarus Shim VPI!" and
d_cosim's "XSPICE time is behind vtime". The divider's delay was then d_cosim's output delay,
0.42 ns, and the deck's largest analog step 1 ns.

**Cause.** d_cosim hands its output straight to XSPICE only while the analog time point lies
within its output delay of the input event. Past that, it truncates the time step with a
breakpoint, and another XSPICE device (the d_osc oscillator, which sets breakpoints of its own)
can pull the repeated step back before the input event that Icarus has already simulated.
Icarus cannot run backwards.

**Fix.** The behavioural divider sends fdiv four VCO cycles before the counted cycle ends, and
the deck adds four nominal VCO periods (1.27 ns) to d_cosim's delay, so the delay is longer
than any analog step. The divider's real delay is kept: the bench measures fdiv at the PFD
against the end of each counted cycle over the frequency window and prints it
(div_delay_run_ns) beside the delay taken from the transistor deck (div_delay_ns). The small
frequency error of the four periods against the oscillator's own, under 1e-4, moves fdiv by
well under a picosecond. No reversal was seen after the change.
