# pump: the force buffer's output resistance is above 100 Ohm

Target: at most 100 Ohm from the force buffer at vctrl and at C2's top plate vc2 (Epicycle-Tx
architecture, "Blocks, ports and budgets", and finding R15).

Attempts (decks of the pump alone, +-20 or +-100 uA into each node at vforce 0.6 V):
1. A 5-transistor amplifier at 0.8 mA in unity gain at its own output, switches of
   40/80 um: 200 Ohm at tt. Its gain is low (output resistance of the 0.2 um pair) and
   each switch adds 40 to 70 Ohm (gate drive of 0.55 V from a 1.14 V supply).
2. Two stages (50 uA amplifier, common-source output at 0.2 mA, 5.4 pF Miller): 50 Ohm at
   vctrl at tt, 103 Ohm at slow, but released into the filter from 0.3 V (vctrl) and 0.9 V
   (vc2) it rang between 0.52 and 0.85 V and had not settled after 400 ns: the load is 150 pF
   behind a switch, so the output pole is not where the Miller design puts it.
3. One stage at 1 mA, wide pair in weak inversion, sensing vctrl (its switch inside the
   loop), vc2's switch twice as wide (+-100 uA into each node): 86 Ohm at vctrl and 130 Ohm at
   vc2 at tt, 111 and 178 Ohm at slow, 70 and 94 Ohm at fast; released as in 2 it settles to
   within 1 mV of 0.6 V by 300 ns at all three corners, since the filter's capacitance is its
   dominant pole.

State: attempt 3 is in spice/cp.sp. The pump bench prints force_rout_vctrl_ohm and
force_rout_vc2_ohm (+-20 uA): 92 and 112 Ohm at tt (signoff sim, pump, tt); the pump then
draws 1.48 mA from vdd while forcing (pump_idd_force_ma), at the edge of its 1.5 mA budget.
Still open: both nodes at tt and slow.

Later runs of the pump bench on 2026-12-20 (`signoff sim` at tt, slow and fast) read the
forcing current as 1.48 mA at tt, 1.34 mA at slow and 1.66 mA at fast: over the 1.5 mA budget
at the fast corner. The one-stage buffer needs about 1 mA for its gain; the locked pump draws
about 0.55 mA. Still open, with the output resistance above.
