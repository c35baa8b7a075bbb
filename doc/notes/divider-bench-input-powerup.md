# Divider bench: npn stress from the bench's own power-up

First failure: the first divider bench printed npn_veb_max_v = 0.97 V at
0.07 ns, during the supply ramp, on the latch devices of cell 1. Its input sine sat at the
common mode (vdd33 - 0.15 V) from t = 0 while vdd33 ramped from 0, so the clock followers
pulled the cell's lower level up before its collectors had a supply. That bench then fed
the input from a source proportional to the ramping supply.

Second failure: once cell 1 was driven through the oscillator's own coupling network
(0.15 pF cap_cmim from each tank side, 2 kOhm rppd feeds from the replica level), the
transitions bench at tt printed npn_vce_max_v = 2.21 V at 0.99 ns, on cell 1's clock
followers, and 2.06 V at 1.9 ns on cell 2 and the level shifter.

Cause: the replica level sits on 0.6 pF of cap_cmim behind 2.5 kOhm, a 1.5 ns time
constant, as in the oscillator. The bench ramps its supplies in 1 ns, so the replica, and
with it cell 1's input, lags the collectors by about 1 V at the end of the ramp. A real
supply ramp of microseconds leaves a lag of millivolts.

Fix: the divider benches take npn Vce and reverse Veb from 25 ns on, after the replica and
the cells have settled, which is the 3.5 GHz operation that the rows npn_vce_divider and
npn_veb_divider bind. Stress during a supply ramp is bound by the rows npn_vce_powerup and
npn_veb_powerup, on the power-up bench, whose oscillator and CML cells ramp with their own
network.
