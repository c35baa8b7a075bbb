# Modulus encoder: reset that loaded a variable

Block: logic, `rtl/modulus.sv`. Met while writing the first version.

**Failure.** The first `modulus` reset M to N_int inside an asynchronous-reset
process (`always_ff @(posedge clk or negedge rst_n) if (!rst_n) m <= nint;`). A reset
branch that loads a signal, not a constant, is an asynchronous load: the stdcell
library's flip-flops (sg13g2_dfrbp and kin) reset to a constant only, so synthesis
must build it from set and reset pins driven by logic, a timing and glitch hazard on
the modulus the divider reads. Icarus Verilog also warned on the process
("constant selects in always_* processes are not fully supported").

**Cause.** The requirement "reset value m = N_int" read as an asynchronous reset, while
N_int is a register value, not a constant.

**Fix.** Reset is synchronous in `modulus` and in `mash211`: at every clk edge with
rst_n low, m <= nint, and the MASH's N_int pipeline loads nint_in into every stage.
clk_div runs while the MASH is held in reset during the band search (Epicycle-Tx
architecture, section "Blocks, ports and budgets", cold start), so the reset takes
effect; a deck must give at least two rising clk edges with rst_n low
(benches/cosim/build.py). The decoder is now a continuous assignment, without the
Icarus warning.

**Second failure.** clk_div is the divider's output, which stands still until the cold start
has started the oscillator, so the synchronous reset never acted and M stayed unknown from
reset until the first divider edges. The reset test showed it once it held clk_div still
through reset, as the chip does.

**Fix.** The M register also has an asynchronous reset, arst_n from clk_div's reset
synchronizer, to the constant 24, which the library's resettable flip-flops take directly.
The synchronous load of nint while the MASH is held is unchanged.
