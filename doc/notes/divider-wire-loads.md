# Divider: estimated wire loads and junction areas

The cells were first simulated without any wire capacitance. Every cell of the divider
(cml23, lvlshift, tspc23, prescaler) now carries a capacitor to vss on each internal net,
labelled as an estimated wire load: about 2 fF plus 0.2 fF/um of estimated length, 8 fF on
the CML clock nets and on every output that leaves a cell, 10 fF on the level shifter's
CMOS clock and on fdiv. A net between two cells carries its load in the cell that drives
it. The divider bench adds 8 fF on cell 1's inputs and on each M bit.

Junction areas: the kit's sg13_lv and sg13_hv MOS subcircuits compute as, ad, ps and pd
from w, ng and their own diffusion lengths (z1, z2) whenever as is left at 0, its default,
and take given values without the ng correction. The cells leave them at 0, so every MOS
device is simulated with the kit's own junction areas.

Effect, divider bench at tt, 27 C, the same cells and bench with and without the cells'
wire loads (signoff sim, one point each):

| figure | without | with |
|---|---|---|
| moduli_failed | 0 | 0 |
| moduli_checked | 17 | 17 |
| npn_vce_max_v | 1.269 V | 1.248 V |
| npn_veb_max_v | 0 V | 0 V |
| mod_delay_ps | 79.1 ps | 98.8 ps |
| fdiv_high_ns | 1.852 ns | 1.834 ns |
| power_mw | 20.25 mW | 20.30 mW |

At tt the mod path back into cell 2 is the figure that moved: 20 ps more, still a third of
its 0.3 ns budget. At the slow corner the wire loads stopped fdiv altogether (notes
lvlshift-fdiv-pulse-wire-loads and divider-mod-loop-slow), fixed as those notes say. The
figures above are from before that change. The wire loads cost about 6 % of the run time
(40 ns of the deck: 82 s against 77 s).
