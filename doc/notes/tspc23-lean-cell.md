# tspc23: gates folded into the flip-flops

Failure: the first TSPC 2/3 cell had 66 MOS devices, and the prescaler 39. Every PSP
instance costs about 10 us of matrix load a Newton iteration, whatever it does, so the
three TSPC cells were a large share of the divider bench's time and of the whole loop's.

Cause: each flip-flop was a plain nine-device TSPC flip-flop, with every gate of the
cell's logic (two NOR3, a NOR2, a NAND2 and four inverters) built as a separate static
gate in front of it.

Fix: each gate now sits in the first stage of its flip-flop, with the input polarities
chosen so that a flip-flop's own third-stage node is the signal that the next gate needs
(qb, sb and exb feed the gates directly). The logic is unchanged, flip-flop for flip-flop:
q from NOR(q, s, !ext_eff) and s from AND(mo_int, p) on the rising edge, mo_int from
AND(mi, q, ext_eff) and ext_eff from ext on the falling edge, mo = OR(mo_int, !ext_eff).
The cell has 58 devices. In the prescaler, a NAND clock gate and falling-edge stages
clocked from the previous stage's third-stage node give 37 devices.

Second failure: with wire loads, the divider at ss, -40 C never produced cell 3's mod out,
while cells 3 and 4 divided. The mod flip-flop's gate took q from o, the output that clocks
the next cell: o rose 0.33 ns after ck and the gate's node fell 0.03 ns before the falling
edge that samples it, too late for the second stage. A widened gate stack changed nothing.
Fix: a small inverter of its own (qf, from qb) feeds the gate, so the node falls 0.11 ns
before that edge at ss, -40 C (a 30 ns deck of the whole divider at that point).

Check: a deck of cells 3 to 5 alone on an 875 MHz clock at tt (p = 1, 0, 1) divided by 13
with ext high and by 5 after ext fell, with one cycle of 9 where ext fell in mid-cycle
(that deck changed ext without regard to the cell's phase). The prescaler alone counted
ck / 2, / 4 and / 8 with en high and held with en low. The divider bench at tt, 27 C then
counted every modulus 17 to 33 (moduli_failed 0, moduli_checked 17, signoff sim of the
bench divider).
