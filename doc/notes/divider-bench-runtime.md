# Divider bench: run time over its aim

Aim (the lead's brief for the divider bench): at most 5 minutes a run at one corner, since
signoff reruns the bench for each planted fault at every corner and at -40 and 125 C.

Measured: the whole bench (51 output cycles of the plan after start-up, about 470 ns at
3.5 GHz, largest step a 25th of an input cycle) took 948 s at tt on this machine (one
ngspice thread, other helpers' runs beside it), about 2 s of wall time a simulated ns.

Cause, from ngspice's own accounting (rusage) of 40 ns of the deck: 4.4 Newton iterations a
time point, about 5 ms to load the matrix an iteration; device evaluation of the kit's PSP
transistors (OSDI) dominates. The M register alone (six sg13g2_dfrbp_1, 204 transistors)
took half the time: 40 ns ran in 92 s with it and in 48 s with d_cosim's outputs wired
straight to M. The prescaler took about 15 % (78 s without it). Looser tolerances
(vntol 1e-5 and abstol 1e-10, or reltol 3e-3) changed the iteration count by under 5 %.

What was done: the sequence is the shortest that still holds every modulus for two output
cycles, makes every transition of the plan and runs two MASH stretches (51 cycles). The
largest step is a 25th of an input cycle, not the 50th used for frequency; the count is of
whole cycles, checked to lie within a quarter cycle of a whole number.

Open: the bench stays about three times over its aim. Nothing of the check was dropped to
meet it.
