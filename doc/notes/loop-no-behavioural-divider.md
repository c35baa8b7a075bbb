# The loop's behavioural divider shares the logic's d_cosim model

**Failure.** The first closure of the loop was to run on behavioural blocks only, with the
divider as a Verilog counter in a d_cosim model of its own beside the logic's MASH. One
ngspice process can hold only one Icarus model: a second one stopped with "This VVP
simulation has already run and can not be reused". The counter built with Verilator
(`ngspice vlnggen`) instead made ngspice crash (exit -11) as soon as it ran beside the Icarus
model.

**Cause.** In ngspice 45, d_cosim runs one Icarus simulation for each process. Two d_cosim
instances of different kinds, Icarus and Verilator, crashed together in this deck. The cause
inside ngspice was not looked for.

**Fix.** Run A's divider is a counter inside the same top as the MASH and the modulus
encoder (`benches/cosim/loop_settle.sv`, which instantiates `rtl/mash211.sv` and
`rtl/modulus.sv`): one Icarus model counts the behavioural oscillator's edges and clocks the
logic on the end of each counted cycle. The whole transistor loop (run B and `make loop-full`)
keeps the transistor divider.
