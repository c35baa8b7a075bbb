# Run A stops at the fast corner

**Failure.** In the CI rehearsal of 2026-12-20, run A of the loop bench stopped at the fast
corner (ff, 1.26 V, 3.465 V, -40 C) with "Timestep too small" at 199 ns, about 100 ns after the
force path was released. ngspice named the bias block's start-up transistor xq3 (npn13G2 under
the hv NMOS cascode). The rows lock, lock_count, lock_correction, npn_vce and npn_veb are
therefore not measured at fast.

**Cause.** Not found yet. xq3 senses Q1's current and carries nA once the core has started,
so its collector node is high-impedance and nearly floating at -40 C, where the kit's npn
model has its steepest exponentials. The release of the force path is the only event near
that time.

**Fix.** Not made yet. The candidates are a small capacitor or a weak bleed on xq3's
collector node, which would give it a defined impedance without changing the start-up, and
selft=0 is already set on it. The rows stay in `signoff/pending` until run A completes at
fast.
