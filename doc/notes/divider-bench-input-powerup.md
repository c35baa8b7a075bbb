# Divider bench: reverse Veb at power-up from the bench's own input

Failure: the first divider bench run printed npn_veb_max_v = 0.97 V (limit 1.0 V) at
0.07 ns, during the supply ramp, on the latch devices of cell 1.

Cause: the bench's input sine sat at its common mode (vdd33 - 0.15 V) from t = 0 while
vdd33 ramped from 0: the clock followers pulled the cell's lower level up before its
collectors had a supply. The oscillator's coupled output is biased from vdd33 and cannot
do that.

Fix: the bench's input is biased from vdd33 (a behavioural source in the bench deck only,
proportional to the ramping supply), as the VCO's coupling network is.
