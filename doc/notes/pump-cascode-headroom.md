# pump: DAC A's cascode out of saturation at the slow corner, -40 C

Failure: with the reference stacked as a cascode diode over the unit diode, the up current
at the slow corner's process was 4.7 % low at -40 C (2.8 % at 27 C), which put Icp x R2 at
1.067 V against 1.11 V elsewhere (pump bench, slow, and a deck of the pump alone).

Cause: that reference puts each DAC A unit's drain at the unit's Vgs (0.50 V at ss, -40 C),
and the cascode above it needs its own saturation voltage below the PMOS diode's drain,
which sat at 0.60 V (vdd 1.14 V less a Vsg of 0.54 V): 0.1 V was left for the cascode.

Fix: a wide-swing cascode reference. The unit's gate is the gate line, its drain sits under
a cascode biased from a W/L 1/2 diode (vc), so every unit's drain is at 0.18 to 0.39 V; the
PMOS mirror went to L = 2 um. Iup / ((code+1) x 12.5 uA) is then 0.996 to 1.028 over tt, slow
and fast at -40, 27 and 125 C (deck of the pump alone).
