# The oscillator bench takes about 15 CPU-minutes a point

**Failure.** The plan gives the oscillator bench 4 CPU-minutes a point. The first bench swept
every band over 0.2 to 1.0 V in 25 mV steps at 200 time steps a cycle, about an hour a point.
The present bench runs one transient of 311 ns at 100 time steps a cycle of 3.7 GHz (2.7 ps)
and takes about 15 CPU-minutes a point (one thread, on a machine shared with other runs).

**Cause.** A level can only be read once it has settled, and the oscillator's own time
constants set that: about 1.5 ns after a band step that switches units in, 3 to 8 ns after
one that switches units out, 15 ns after the 0.5 V vctrl step (vco-sweep-lag.md,
vco-bank-settling.md). Reading 64 levels then needs about 300 ns. Cell 1 of the divider, a
load the bench must carry, costs more than the oscillator itself (85 device instances).
With 4 ns for every band step (283 ns, 825 CPU-seconds) band 16 at 0.85 V still read 8 MHz
low; 1.5 ns a level would read frequencies that are tens of MHz off.

The table below lists the points run with `signoff sim signoff/epicycle.toml vco --corner C
--at temp=T -j 1` (out folders build/sim/vco-2, vco-3 and vco-CT), with ngspice's elapsed
analysis time. Two points ran at a time beside other helpers' runs.

| corner | temp (C) | elapsed (s) | f_low (GHz) | f_high (GHz) | overlap_min | Vce max (V) |
|--------|----------|-------------|-------------|--------------|-------------|-------------|
| tt     | 27       | 895         | 2.8190      | 3.4368       | 0.628       | 1.148       |
| tt     | -40      | 1193        | 2.8194      | 3.4411       | 0.640       | 1.181       |
| tt     | 125      | 1135        | 2.8178      | 3.4275       | 0.613       | 1.095       |
| slow   | 125      | 882         | 2.6983      | 3.3015       | 0.577       | 1.165       |
| slow   | -40      | 1271        | 2.6996      | 3.3155       | 0.606       | 1.202       |
| fast   | -40      | 1253        | 2.9574      | 3.5818       | 0.663       | 1.170       |
| fast   | 27       | 1299        | 2.9570      | 3.5783       | 0.655       | 1.126       |
| fast   | 125      | 1295        | 2.9557      | 3.5693       | 0.643       | 1.057       |
| slow   | 27       | 926        | 2.6992      | 3.3109       | 0.595       | 1.188       |

Reverse Veb stayed at 0 V at every point.

**Fix, in part.** The level times follow each step's own settling, and the run covers the
nine points in about 2.3 CPU-hours. The 4-minute share of the plan is not met; the gap is
the time the tank, the varactor gates and the bank need to settle, not the bench's
overhead (the two short decks that set the operating point take about 5 s).
