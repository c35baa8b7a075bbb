# The oscillator was simulated without wire loads

**Failure.** The VCO netlist carried no capacitance for its wires, so every figure of the
oscillator bench was read on a tank lighter than the drawn one will be.

**Cause.** The first netlist held devices only. Junction areas were checked at the same time
and were not missing: the kit's sg13_hv_nmos and sg13_hv_pmos compute as, ad, ps and pd from
w and ng when they are left at zero (`show` on a 40 um, ng = 8 switch gave as = 9.1 pm2 and
ad = 7.6 pm2), and every MOS of the oscillator leaves them at zero.

**Fix.** Each internal net of vco and vco_tune has a capacitor to vss of 2 fF plus 0.2 fF/um
of its estimated length: 12 fF on each tank net (50 um of bus), 8 fF on outp and outn to cell 1
and the buffer, 3 fF a unit on the bank's unit nodes, 2 fF plus 1.6 fF a unit on the switch
gate lines, 10 fF on the vctrl spine of the twelve slices and 4 to 14 fF on the rest. The coil
has no internal wire (its ends are the tank nets), so it gets none of its own.

The table below compares the bench at tt, 27 C, without the loads (a scratch run of the same
netlist) and with them (`signoff sim signoff/epicycle.toml vco --corner tt --at temp=27 -j 1
--out build/sim/vco-2`). The readings compared had the same time to settle in both runs:
band 0 at 0.35 V from the start, the levels 15 ns after each vctrl step, and band 31 at
0.85 V 4 ns after its band step.

| reading                | without | with    | change   |
|------------------------|---------|---------|----------|
| band 0 at 0.35 V (GHz) | 2.8289  | 2.8183  | -0.37 %  |
| band 0 at 0.85 V (GHz) | 2.8683  | 2.8566  | -0.41 %  |
| band 31 at 0.85 V (GHz)| 3.4850  | 3.4368  | -1.38 %  |
| band 31 at 0.35 V (GHz)| 3.4164  | 3.3725  | -1.29 %  |
| npn Vce max (V)        | 1.1449  | 1.1475  |          |
| VCO power (mW)         | 14.22   | 14.20   |          |

The top bands moved most because an out unit's node load adds to the capacitance left in the
tank, while an in unit's node is held by its switch. The range still covers 3.0625 to 3.1875
GHz with margin at tt, and each bank step is a little smaller.
