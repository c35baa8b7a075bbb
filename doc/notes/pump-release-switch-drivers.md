# pump: force_en drove the NMOS switches straight from the port

**Failure.** With force_enb from an sg13g2_inv_4 (design review U2), the NMOS force switches
still took their gates from the force_en port itself, 400 um of gate. Driven by an
sg13g2_inv_1, as the pumpstep bench and the pump bench drive it, force_en reached mid-supply
0.9 to 2.1 ns after its input edge, depending on corner, temperature and level (runs
build/pump/proto/b1-lead-CORNER). The inv_4 flipped only
on that slow edge. At slow, 125 C, 2 ns after the edge force_en stood at 0.33 V and
force_enb at 0.10 V, and force_enb reached 1.0 V only after 5 ns (probe run
build/pump/proto/pr1-lead-slow). For those nanoseconds the NMOS switches were open, the PMOS
switches still on and the sink still drawing, so fo fell from 0.85 to 0.71 V with the filter
attached. How long this lasts depends on whatever drives force_en.

**Cause.** The switch gates were split between the port and an internal inverter of another
size and load, so the two switch types opened at different times, and the port's driver set
one of them.

**Fix.** force_en is buffered inside the pump: an inv_1 (fea) and a second inv_1 (feo) drive
one inv_4 for each switch type's gate line, gn for the 400 um of NMOS and gp for the 650 um
of PMOS. The port now loads its driver with one inv_1. At tt, 27 C, gn falls through
mid-supply 0.45 ns after force_en does at the port and gp rises through it 0.78 ns after
(probe run build/pump/proto/pr3-v4-tt). The buffer's own controls (bias, pull-ups, the sink's
gate and fo's hold) take fea and feo as well.
