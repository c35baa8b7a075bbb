# The loop's bring-up had no behavioural divider

**Failure.** The first closure of the loop was to run on behavioural blocks only. The
behavioural divider was a Verilog counter in d_cosim. One ngspice process can hold only one
Icarus model, and that one is the logic's MASH: a second Icarus model stopped with "This VVP
simulation has already run and can not be reused". The counter built with Verilator
(`ngspice vlnggen`) instead made ngspice crash (exit -11) as soon as it ran beside the Icarus
model. Without the Icarus model, the Verilator counter ran.

**Cause.** In ngspice 45, d_cosim runs one Icarus simulation for each process. Two d_cosim
instances of different kinds, Icarus and Verilator, crashed together in this deck. We did not
look for the cause inside ngspice.

**Fix.** The divider stays in transistors from the loop's first closure on. The other blocks
(VCO, PFD, pump, filter, bias, buffer) start behavioural and are swapped one at a time.
`benches/loop.py` reads `EPICYCLE_BEHAVIOURAL`, and its list has no divider.
