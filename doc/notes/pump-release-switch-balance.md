# pump: the force switches' charge at the release did not balance

**Failure.** With the switch drivers of pump-release-switch-drivers.md and fo's hold of
pump-release-output-drift.md, the release still put +0.283 pC into the filter at fast,
vforce 0.85 V, 125 C, against a bound of 0.3 pC. The PMOS switches were then twice the NMOS
width (160 and 640 um against 80 and 320 um). With equal widths the charge turned negative
and reached -0.277 pC at 0.35 V.

**Cause.** Each switch leaves part of its channel charge and the charge of its gate overlap
on the filter as it opens, the NMOS ones negative and the PMOS ones positive. The NMOS channel
charge grows toward the bottom of the window and the PMOS one toward the top, so no single
width ratio cancels both ends. The overlap charge does not depend on the level. Per unit of
width, the NMOS switches left more charge than the PMOS ones, so equal gate area did not
balance either.

**Fix.** The PMOS switches are 1.6 times the NMOS width (130 and 520 um against 80 and
320 um), which spreads the residue over the window about evenly. Half-size dummies driven in
antiphase, which would track the level, were not tried.

The table gives the smallest and largest of the nine figures of the pumpstep bench's release
decks (vforce 0.35, 0.6 and 0.85 V at -40, 27 and 125 C) at fast, for each ratio. The 1.5
row was read from force_en's fall at the port, 0.06 to 0.07 ns after the edge, where the
other rows start at the edge. On the 2.0 copy that start moved no figure by more than
0.002 pC (runs build/pump/proto/r2-v1-fast and b2-v1-fast).

| PMOS / NMOS width | smallest | largest | run |
|---|---|---|---|
| 1.0 | -0.277 pC (0.35 V, 125 C) | -0.085 pC (0.85 V, -40 C) | build/pump/proto/b2-v2-fast |
| 1.5 | -0.170 pC (0.35 V, 125 C) | +0.008 pC (0.85 V, -40 C) | build/pump/proto/r4-v3-fast |
| 1.6 | -0.142 pC (0.35 V, 125 C) | +0.026 pC (0.85 V, -40 C) | build/pump/pumpstep-fast |
| 2.0 | +0.010 pC (0.35 V, 27 C) | +0.283 pC (0.85 V, 125 C) | build/pump/proto/b2-v1-fast |

At 1.6 the largest magnitude is 0.110 pC at tt and 0.077 pC at slow, both at 0.35 V and
125 C (runs build/pump/pumpstep-tt and pumpstep-slow). The resistance of vc2's switch at
0.6 V rose from 11.4, 18.2 and 6.5 Ohm (tt, slow, fast, pump-force-buffer.md) to 12.3, 20.3
and 6.9 Ohm (runs build/pump/pumpdc-CORNER).
