# pump: the force buffer's output resistance is above 100 Ohm

Target: at most 100 Ohm from the force buffer at vctrl and at C2's top plate vc2, so that a
preset settles C2 in tens of nanoseconds.

Attempts (decks of the pump alone unless named, +-20 or +-100 uA into each node at vforce
0.6 V):
1. A 5-transistor amplifier at 0.8 mA in unity gain at its own output, switches of
   40/80 um: 200 Ohm at tt. Its gain is low (output resistance of the 0.2 um pair) and
   each switch adds 40 to 70 Ohm (gate drive of 0.55 V from a 1.14 V supply).
2. Two stages (50 uA amplifier, common-source output at 0.2 mA, 5.4 pF Miller): 50 Ohm at
   vctrl at tt, 103 Ohm at slow, but released into the filter from 0.3 V (vctrl) and 0.9 V
   (vc2) it rang between 0.52 and 0.85 V and had not settled after 400 ns. With 155 pF on
   its output the second stage's pole sits near 6 MHz, below the 30 MHz that 5.4 pF of Miller
   capacitance gives the first stage, so the loop had almost no margin.
3. One stage at 1 mA, wide pair near weak inversion, sensing vctrl (its switch inside the
   loop), vc2's switch twice as wide: 86 Ohm at vctrl and 130 Ohm at vc2 at tt, 111 and
   178 Ohm at slow, 70 and 94 Ohm at fast; released as in 2 it settles to within 1 mV of
   0.6 V by 300 ns at all three corners, since the filter's capacitance is its dominant pole.
4. Attempt 3 with vc2's switch four times vctrl's (m=32 NMOS, m=64 PMOS), on the pumpdc
   bench (code 14, the bias block feeding the pump, +-20 uA): 92.0 and 101.0 Ohm at tt,
   131.6 and 144.4 Ohm at slow, 68.1 and 73.4 Ohm at fast (signoff sim, pumpdc, tt, slow,
   fast). Eight times vctrl's gave 95.3 Ohm at vc2 at tt but needs stronger drivers for its
   gates, so it was not kept.

A one-stage amplifier's closed-loop output resistance cannot fall below 1/Gm, and Gm of any
one-stage class-A amplifier is at most I / (2 n VT): 93 Ohm at 1 mA and 125 C even in deep
weak inversion. The slow corner's bias current is 11 % below tt's, so 100 Ohm at slow needs
about 1.2 mA in the buffer, while the pump already draws 1.51 mA from vdd while forcing at
tt (code 14; 1.32 mA at slow, 1.73 mA at fast) against a budget of 1.5 mA. A two-stage
amplifier that holds its margin on 155 pF needs a Miller capacitance of tens of pF and then
slews slower than the one stage does.

State: attempt 4 is in spice/cp.sp. The rows force_rout_vctrl and force_rout_vc2 are listed
open, with their figures from the pumpdc bench in signoff/pending.
