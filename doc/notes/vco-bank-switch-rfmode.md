# Band switches in rfmode stopped the transient at its first step

**Failure.** The first VCO netlist gave each band switch `rfmode=1` (sg13_hv_nmos, w=40u ng=8,
replicated with m = 1 to 16). The first transient stopped at its first time point: "Timestep
too small; time = 1.6e-14 ... trouble with node xv.nb4", the gate net of the 16-unit switch.

**Cause.** Not traced inside the kit's model; with `rfmode=0` on the switches (same sizes) the
same deck ran. The varactors, which the plan wants in rfmode, run with `rfmode=1`.

**Fix.** Bank switches use the default `rfmode=0`; the varactor slices keep `rfmode=1`.
