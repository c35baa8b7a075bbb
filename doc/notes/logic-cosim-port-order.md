# d_cosim with Icarus: bit order of vector ports and reset edges

Block: logic in the loop deck (`benches/cosim/`). Found by reading ngspice's Icarus
shim (imr/ngspice, src/xspice/verilog/icarus_shim.c and vpi.c) and proven by
tests/test_cosim.py.

**Failure.** A deck that lists d_cosim's output vector as `[m0 m1 m2 m3 m4 m5]` for an
output port `m[5:0]` hands the divider M with its bits reversed (25 = 011001 becomes
38 = 100110). A deck that releases rst_n before the first rising edge of clk_div
never resets the MASH: its synchronous reset sees no edge and every output stays X.

**Cause.** The shim gives each port a run of positions in d_cosim's vector in
declaration order (inputs, then outputs) and lists a vector port's bits MSB first
(`bit = pp->bits - bit - 1`, "bit position for big-endian"). The MASH and modulus
reset synchronously.

**Fix.** List loop_mash's ports as `[clk rst_n]` in and `[m5 m4 m3 m2 m1 m0]` out, and
hold rst_n low across at least two rising clk edges; the last of them is edge 0 of
`build.model()`. tests/test_cosim.py runs that recipe on an ideal 200 MHz clock and
checks 398 moduli against the reference for two channels.
