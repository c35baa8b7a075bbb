# The tank cannot reach 0.75 V differential peak on 2.5 mA; no amplitude loop is built

**Failure.** The plan asks for a tail of about 2.5 mA with amplitude regulation to about
0.75 V differential peak (Epicycle-Tx architecture, section "Blocks, ports and budgets"; design
review R12). The first tank on 2.5 mA swung 0.53 V differential peak at 4.95 GHz; once centred
near 3.1 GHz, a tail of 3.5 mA gives 0.48 V at tt band 15, 0.35 V at slow band 0 and 0.58 V at
fast band 31 (scratch runs of the bench's sweep).

**Cause.** A pair that switches its whole tail I drives each half of the tank with a square wave
of 0 to I, whose fundamental is (2/pi) I; the differential peak is (2/pi) I Rp, with Rp the
differential parallel resistance. R12 used (4/pi) I Rp. With the coil's Q of 11, Rp = Q w L =
281 Ohm at 3.125 GHz (less with the bank's switches and the loads), so 2.5 mA gives at most
0.45 V and 0.75 V would need about 4.2 mA before losses. Within the budget of 2.5 + 2 mA and
15 mW no regulation can raise the low bands to 0.75 V.

**Fix (partial).** The tail is 3.5 mA (70 units of the 50 uA reference), the amplitude is set
by the tail current (current-limited), and Vce stays 0.65 to 1.2 V at every corner tried without
a loop. The regulation loop is not built (an open item). By Leeson's estimate the VCO's phase
noise worsens by 20 log(0.75 / 0.48) = 3.9 dB, from the plan's -120 to about -116 dBc/Hz at
1 MHz, still better than the budget's -107 dBc/Hz; this is a hand estimate, not a run, and the
loop model's noise figure is the one that counts.
