# pump: up current 4 % high at 125 C from the DAC's off units

Failure: the pump bench at tt printed Icp x R2 of 1.1099 V at -40 C, 1.1178 V at 27 C and
1.1634 V at 125 C: +4 % at 125 C, while the bias block alone holds within 0.3 %.

Cause: with the code switched on the gate lines, an off unit sits at Vgs = 0 under a
cascode whose gate stayed on. The units (W/L 12u/4u, Vgs 0.30 V at 125 C) each leaked
0.14 uA at 125 C; 49 off units at code 14 added 6.6 uA to the 187.5 uA of the PMOS diode.

Fix: the cascode gate of each DAC A bit follows its bit, and the unit is W/L 5u/6u, so an on
unit runs at Vgs near 0.45 V and an off one leaks about a thousandth of it. In an ngspice deck
of the pump alone (ideal 50 uA reference), Iup / ((code+1) x 12.5 uA) went from 0.989..1.041
over -40..125 C at tt to 0.988..1.009.

With the 5u/6u unit the cascode gates no longer need to follow their bits, so those twelve
switches were taken out and every DAC A cascode sits on vc. On the pumpdc bench (code 14,
49 units off) Icp x R2 a code step at 125 C moved from 75.34 to 75.50 mV at tt and from 76.20
to 76.49 mV at fast, where its spread over -40 to 125 C went from 1.60 to 1.99 % (signoff sim,
pumpdc, tt and fast).
