# bias: first resistor ratio gave Icp x R2 a +12 % slope over temperature

Failure: the bias block's first cut (Rp about 2.5 kOhm, R3 about 24.5 kOhm) gave
I x R2 (its iref_cp output times an rppd of R2's size at the same temperature) of 0.306 V at
-40 C, 0.320 V at 27 C and 0.342 V at 125 C at tt: +12 % over the range, against the 3 % that
finding R3 of the design review allows for Icp x R2.

Cause: the ratio was set for a Vbe slope of -1.8 mV/K. The npn runs at the PTAT part of the
branch current, about 15 uA, and its Vbe measured -1.04 mV/K in that deck (0.815 V at -40 C,
0.644 V at 125 C), so the PTAT term was too strong.

Fix: a sweep of the two resistor lengths in the same deck; Rp 30 um (about 3.9 kOhm) and R3
160 um (about 21 kOhm) give 0.2985, 0.2985 and 0.2978 V at tt (-40, 27, 125 C), 0.2978 to
0.2982 V at the slow corner's process and 0.2981 to 0.2995 V at the fast's: within 0.3 %.

The npn split of bias-mismatch.md moved the balance; Rp and R3 are now 25.3 and 162 um, with
I x R2 of the block alone 0.2953 to 0.2977 V over tt, slow and fast at -40, 27 and 125 C.
