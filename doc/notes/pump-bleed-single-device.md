# pump: one long bleed device carried 17 % more than the stack it replaced

Failure: the bleed DAC's units were stacks of four DAC units (W/L 5u/6u each) in series, a
quarter of a unit's current. Drawn as one device of W/L 5u/24u to cut 21 instances, the
pumpdc bench at tt printed bleed_ratio 0.2985 against 0.2559 with the stacks.

Cause: the kit's model does not give one long channel the current of four short ones in
series at the same gate voltage: the 24 um channel carries about 17 % more.

Fix: L = 29 um. The pumpdc bench then printed bleed_ratio 0.2512 at tt, 0.2499 at slow and
0.2472 at fast (signoff sim, pumpdc).
