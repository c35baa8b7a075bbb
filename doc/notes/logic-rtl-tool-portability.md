# MASH RTL: constructs one of the four tools refused

Block: logic, `rtl/mash211.sv`, `benches/cosim/loop_mash.sv`. Met while bringing
the RTL up in Icarus Verilog 13, Verilator 5.046, Yosys 0.69 and OpenSTA 3.1.0.

| failure | cause | fix |
|---|---|---|
| Yosys's Verilog frontend: `syntax error, unexpected '{'` at the carry-save cells | `return {c, s};` in a function; Icarus and Verilator take it, Yosys's own frontend does not | assign to the function's name (`fa = {...};`) |
| Verilator lint: VARHIDDEN and WIDTHEXPAND | cell functions had arguments named `y` (the output port); the 3-bit slice carry was added to an 11-bit sum without explicit sign extension | arguments renamed p, q, r; carry sign-extended by hand |
| Icarus: `` `error `` directive unknown, compile stops with an unrelated syntax error | `` `error `` is not in Icarus 13's preprocessor | loop_mash checks `` `ifdef WORD `` / `` `ifdef NINT `` and stops with `$fatal` otherwise; build.py refuses a missing define before compiling |
| OpenSTA: `syntax error` reading a Yosys netlist of mash211 | Yosys writes `wire signed [2:0]` for public signed nets (the slice carries) | seen in a quick synthesis check outside the flow (removed `signed` by hand there); the logic's flow must purge or rename those nets before STA |

The informal check after the fixes (Yosys `synth`, `abc -D 5000` on the slow 1.08 V
125 C library, OpenSTA with an ideal clock of 5.0 ns, no wires, run on this machine
on 2026-12-20): setup slack 1.47 ns, 217 flip-flops. It is not the flow's figure.
