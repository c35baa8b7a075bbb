# The first tank oscillated at 4.95 GHz

**Failure.** The first VCO netlist (bank of 31 units of 65 fF a side, four varactor
slices, tap and output couplers) oscillated at 4.946 GHz at band code 15 (tt, scratch deck with
60 fF loads a side), against 3.125 GHz planned.

**Cause.** The sizing counted only the bank. With 1.3 nH differential, 3.125 GHz needs about
2.0 pF differential, 4 pF a side; a 0.65 % step is 1.3 % of that, about 52 fF a side, so the
31-unit bank is 1.6 pF a side and the rest, about 2.4 pF a side, must be fixed capacitance.
The devices, tap and couplers gave about 0.55 pF.

**Fix.** A fixed cap_cmim of 1.2 pF across the tank (2.4 pF a side, `xcfix`). Band 0 and 31
then ran at 2.86 and 3.53 GHz at 0.6 V (tt), the range the plan needs with margin for the
MIM's 0.9 to 1.1 at the corners.
