# bias: Icp spread 3 % (one sigma) over the kit's mismatch

Failure: the pump bench's 20 mismatch samples at tt (signoff sim, pump, --samples 20) gave
icp_ua from 166 to 188 uA (sigma 3.1 %) and icp_r2_unit_mv sigma 2.3 mV of 75; the spur row
held (-60.85 to -60.33 dBc), but the Icp x R2 tracking that finding R3 budgets at 3 % does not
hold with a spread like that.

Cause: in a deck of eight bias blocks and eight pumps (ideal 50 uA reference) at tt with the
kit's mismatch libraries, the pumps spread 0.1 % and the bias blocks 2.0 to 2.8 %. Four
one-emitter npn13G2 at 10 uA spread about 3 mV in Vbe, which lands on the 54 mV dVbe of the
PTAT part. Making Q1 and Q2 four times larger (Nx) did not help: the kit draws each device's
mismatch on its own, whatever its size.

Fix: Q1 is eight one-emitter devices and Q2 sixteen four-emitter devices, so the draws
average; the start-up's copy became Nx=4 (with a one-emitter copy of a now eight-device Q1 it
no longer let go at 125 C and bent the temperature curve), and Rp and R3 were re-set to 25.3 and
162 um for zero slope. Bias spread in the same deck: 0.9 to 1.2 % (two seeds). I x R2 of the
block alone: 0.2953 to 0.2977 V over tt, slow and fast at -40, 27 and 125 C.

Fewer instances were tried to shorten the loop's runs: Q2 as eight devices of Nx=8. In a
deck of eight bias blocks with the kit's mismatch at tt, three seeds (24 blocks), the output
current's spread rose from 0.84 % (sixteen of Nx=4) to 1.49 % (one sigma), so Q2 stays at
sixteen instances and Q1 at eight. A single instance is not available in any case: above
Nx=15 the kit's npn13G2 substrate capacitance (23 fF less 1.5 fF a unit of Nx) turns negative.
