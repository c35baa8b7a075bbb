# pump: the force buffer's output resistance and forced level

Target: at most 100 Ohm from the force buffer at vctrl and at C2's top plate vc2, so that a
preset settles C2 in tens of nanoseconds, and vctrl within 5 mV of vforce over 0.35 to
0.85 V, so that the oscillator's counts are taken at the levels the logic asks for.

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
   178 Ohm at slow, 70 and 94 Ohm at fast. Released as in 2, it settles to within 1 mV of
   0.6 V by 300 ns at all three corners, since the filter's capacitance is its dominant pole.
4. Attempt 3 with vc2's switch four times vctrl's (m=32 NMOS, m=64 PMOS), on the pumpdc
   bench (code 14, the bias block feeding the pump, +-20 uA): 92.0 and 101.0 Ohm at tt,
   131.6 and 144.4 Ohm at slow, 68.1 and 73.4 Ohm at fast. Its NMOS pair also sent its tail
   into triode at 0.35 V, so the forced level was off by +10.9 to +30.3 mV at 0.35 V and by
   -3.8 to -27.9 mV at 0.85 V over tt, slow and fast at -40, 27 and 125 C (filter as load,
   bleed off, PFD cleared). Near 0.85 V the mirror's output device ran at 0.3 V of Vsd
   against its diode's 0.5 V.
5. Two stages on a different plan from attempt 2, now in spice/cp.sp. A complementary input
   pair (25 uA per tail, weak inversion) is folded into one cascode, so a pair conducts
   anywhere in 0.30 to 0.93 V while its drains stay at the folding nodes. It drives a PMOS
   common-source output against a 1.6 to 2.2 mA sink, Miller compensated by 6 pF in series
   with 1.4 kOhm. Both pairs sense vctrl, so vctrl's switch is inside the loop and the
   resistance at vc2 is mostly that switch's. The sink's gate is fed through 60 kOhm onto
   4 pF and pulled down by its own switch, so at enable the sink ramps in after the pairs,
   and at release it stops at once. While idle, the output device's gate is held at vdd and
   the output at vforce, so both switches see a reverse gate bias.

A one-stage class-A amplifier's closed-loop output resistance cannot fall below 1/Gm, and
its Gm is at most I / (2 n VT), so 1 mA gives 93 Ohm at 125 C even in deep weak inversion.
That bound stopped attempts 1, 3 and 4. Attempt 5 escapes it through the second stage's
gain, and its margin on the filter's 155 pF comes from the output stage's current, which is
drawn only while forcing.

The table compares attempts 4 and 5 over tt, slow and fast at -40, 27 and 125 C. The
columns come from the fixture of the pump, bias and filter (runs build/forcefix/runs/orig
and final4, as recorded with that fixture).

| Figure | Attempt 4 | Attempt 5 |
|---|---|---|
| largest \|v(vctrl) - vforce\| at 0.35, 0.6 and 0.85 V | 30.3 mV | 1.33 mV |
| the same over the DAC's range, 0.30 to 0.93 V in 10 mV steps | not run | 1.57 mV |
| output resistance at vctrl, +-20 uA at 0.6 V | 68.1 to 131.6 Ohm | 0.06 to 0.16 Ohm |
| output resistance at vc2, +-20 uA at 0.6 V | 73.4 to 150.7 Ohm | 5.0 to 70.1 Ohm |
| phase margin of the loop into the filter | about 90 degrees (tt) | 60.5 to 77.4 degrees |
| vc2 within 1 mV after a 0.5 V step of vforce | 87 to 497 ns | 110 to 248 ns |
| buffer's supply current while forcing | 0.18 to 1.05 mA | 1.59 to 2.19 mA |
| buffer's supply current while idle | up to 5.3 uA | up to 1.2 uA |
| idle leakage into vctrl and vc2 (vforce 0.6 V) | up to 634 and 2535 nA | up to 17 and 68 nA |
| pump's capacitance at vctrl, force off (tt) | 0.71 to 1.17 pF | 0.46 to 0.57 pF |
| vctrl's kick at release | +20.0 to +32.1 mV | -12.2 to -19.8 mV |
| vctrl's excursion at enable | +12 to +42 mV | -17 to -70 mV |

With the kit's mismatch models (tt, 27 C, 20 seeds, fixture), the level error had a
standard deviation of 1.0 to 1.2 mV and a largest value of 2.45 mV. The sink's slow gate
lengthens the return to within 1 mV after an enable to 0.38 to 0.50 us, against 0.06 to
0.30 us before.

The pumpdc bench reads attempt 5 with the bleed off while forcing, as in the release
sequence (Epicycle-Tx architecture, section "Blocks, ports and budgets", Release; runs build/pumprows/pumpdc-tt, pumpdc-slow and pumpdc-fast, signoff sim, pumpdc):

| corner | force_level_err_mv | worst at | force_rout_vctrl_ohm | force_rout_vc2_ohm | pump_idd_force_ma | force_settle_ns |
|---|---|---|---|---|---|---|
| tt | 1.028 | 0.85 V, 125 C | 0.092 | 11.42 | 2.494 | 200.2 |
| slow | 0.775 | 0.85 V, 125 C | 0.161 | 18.23 | 2.202 | 272.1 |
| fast | 1.322 | 0.85 V, 125 C | 0.059 | 6.50 | 2.842 | 173.1 |

In the last CI run before the change, the same bench on attempt 4, with the bleed on while
forcing, printed 92.0, 131.6 and 68.1 Ohm at vctrl, 100.9, 144.4 and 73.4 Ohm at vc2, 1.51,
1.32 and 1.73 mA, and 140.8, 365.8 and 144.7 ns at tt, slow and fast. Its level was not read.

With the release mended (own switch drivers, PMOS switches 1.6 times the NMOS width, fo held
by a transmission gate, the bleed steered into dum while forcing; pump-release-charge.md),
the same bench printed the figures below (runs build/pump/pumpdc-tt, pumpdc-slow and
pumpdc-fast, signoff sim, pumpdc). At the crossings the resistance at vc2 was 7.5 to
84.8 Ohm, the largest at slow_cold (doc/crossings.md).

| corner | force_level_err_mv | worst at | force_rout_vctrl_ohm | force_rout_vc2_ohm | pump_idd_force_ma | force_settle_ns |
|---|---|---|---|---|---|---|
| tt | 1.013 | 0.85 V, 125 C | 0.092 | 12.30 | 2.541 | 188.2 |
| slow | 0.771 | 0.85 V, 125 C | 0.162 | 20.33 | 2.244 | 254.1 |
| fast | 1.264 | 0.85 V, 125 C | 0.059 | 6.87 | 2.896 | 141.1 |
