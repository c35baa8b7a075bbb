# The loop bench's oscillator counts run on ideal tails, cell 1 switched on

**Failure.** The counts deck first fed the oscillator, cell 1 and the buffer from the bias
block and wired cell 1 straight to the oscillator's outputs, with cell 1's supply ramped from
0 V. At tt the operating point of the oscillator with the bias block and the buffer (cell 1
left out) came out as NaN on every tail node. With ideal 50 uA tails and cell 1 wired
straight, the unpowered cell 1's clock followers pulled the outputs to 1.18 V at the
operating point and the transient stopped at its first time point ("Timestep too small;
initial timepoint: trouble with xc1.xqcfp").

**Cause.** A powered cml23 has no operating point on this ngspice (vco-bench-op.md), and an
unpowered one forward-biases its clock followers' base-collector junctions from the
oscillator's outputs. The NaN with the bias block was not traced further.

**Fix.** The counts deck is the oscillator bench's: 50 uA into each tail, cell 1 powered up over
0.5 ns and switched onto the outputs at 0.6 ns. Each count is one transient from the
operating point (6 ns of start-up, then the mean frequency over 1.5 ns from the interpolated
zero crossings), one ngspice run for each step of the band search and one run holding the two
remaining levels of the chosen band. Separate transients avoid the varactor gates' 3.5 ns lag
after a step of vctrl (vco-sweep-lag.md). The counts are the frequencies themselves; the
logic's counter quantization is not applied, since the search and calibration logic is not
built yet.
