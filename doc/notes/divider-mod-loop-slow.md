# Divider: mod loop into cell 2 a period late at the slow corner

Failure: with estimated wire loads, the divider bench at the slow corner, 27 and 125 C,
printed moduli_failed = 17 (divtrans at slow: 4): fdiv rose once at power-up and never
again, while cells 2 to 5 kept dividing.

Cause, from a 30 ns deck of the whole divider at ss, 125 C: cell 2's mod out was high for
0.16 ns instead of one period of its clock (0.57 ns), so cell 1 never saw a mod pulse. Cell
2's mod in comes from cell 3 through a loop: cell 2's clock, the level shifter's clock
channel, cell 3's mod flip-flop (falling edge of its clock) and the level shifter's mod
path back. From cell 2's clock falling to its mod in rising it took about 1.03 ns, while
cell 2's mod latch reads mod in about 0.7 to 0.86 ns after that edge. The mod path alone
(mod_delay_ps) is about 0.1 ns. The rest is the clock channel and cell 3's flip-flop, both
slowed by the wire loads. A faster clock channel (tail 200 uA, mirror gain 2) moved the
timing but left the pulse short.

Fix: cell 3 is clocked by the complement of cell 2's output (the level shifter's clock
inputs swapped in spice/divider.sp), so the loop starts half a period, 0.57 ns, earlier and
cell 2's mod in lands inside its read window. Decks of the whole divider (24 ns) then gave
cell 2 a full-period mod out and cell 1 a mod pulse at ss, -40 C and 125 C, tt, 27 C and
ff, -40 C. The prescaler and cells 3 to 5 only see the other clock edge, so every modulus
is unchanged.
