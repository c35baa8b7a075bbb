# bias: the core started at half its current

Failure: in a transient of the bias block alone (vdd33 up, then en rising at 2 us), the
iref_cp output settled at 25.9 uA at tt and 30.5 uA at fast instead of 50 and 56 uA, with
vforce at 0.31 V; the operating point (DC) had found the right state.

Cause: with R3 across each npn, the core also balances at a low current where both branches
carry V/R3 and the npn barely conduct (e1 at 0.53 V against Vbe 0.74 V at tt). The start-up
sensed e1 with an lv NMOS whose threshold is near 0.4 V, so it let go inside that region.

Fix: the start-up senses Q1's current through a copy (xq3, same size, under an hv NMOS
cascode that holds its collector below 0.9 V) against a 1 uA pull-up, so it stays on until
Q1 carries more than about 1 uA of its 14 uA. Then en rising reaches the final current in
0.29 us at tt and 0.12 us at fast; at slow the output was already at its 44.4 uA; with en high
during a 1 us vdd33 ramp the core reaches its current by 0.6 to 1.0 us at the three corners.

After the npn split (bias-mismatch.md) the copy is Nx=4 against a Q1 of eight one-emitter
devices (about 8 uA running); the same two transients gave 0.28 us at tt and 0.11 us at fast
after en, the slow corner already at its 44.2 uA, and Q3's Vce at most 0.99 V (fast).
