# Divider bench: run time

The first divider bench took 948 s a point at tt (about 470 ns of simulated time, 2 s a
simulated ns), and its planted faults could not run in CI. Half of it was the M register
of six sg13g2_dfrbp_1 (204 transistors), 15 % the prescaler.

Cause, from ngspice's own accounting of 40 ns of the present deck: 88 time points a
simulated ns, set by the largest step (a 25th of an input cycle), 4.3 Newton iterations a
point, about 5 ms of matrix load an iteration. Device evaluation of the kit's OSDI models
dominates: the cost follows the instance count, not what the devices do.

What was done:
- The M register is the logic's own encoder register in d_cosim, its outputs delayed by the
  kit flip-flop's clock to output measured at the corner in a short deck of one
  sg13g2_dfrbp_1 (220 ps at tt), and driven through that flip-flop's output resistance
  (3.3 kOhm at tt, from its 10 to 90 % edge into 12 fF) into 8 fF of wire and the cells.
- The TSPC cell went from 66 to 58 devices and the prescaler from 39 to 37 (note
  tspc23-lean-cell).
- Each modulus is played once, 18 to 30 in rising order, then the transitions (31 to 32,
  31 to 33, 17 to 33, 33 to 17 after runs of one and two), which hold 17, 31, 32 and 33:
  23 output cycles, 589 input cycles, 213 ns with start-up.
- The run stops one fdiv edge after the last checked cycle.

Tried and left: a largest step of a 12th of an input cycle stopped with "timestep too
small" in the level shifter during start-up; a 20th saved 9 %; reltol 2e-3 saved nothing.

Measured on a machine shared by about a dozen other simulations: the divider bench took
about 7.2 CPU-minutes at tt, 27 C and 8.2 at ss, 125 C, over the 6 minutes aimed at. The
transitions alone (bench divtrans, 10 output cycles, 124 ns), which serve the planted
faults, took 3.8 to 4.6 CPU-minutes at tt.

The 4096-cycle MASH sequence (bench divider_mash, about 29 us) is a make target of many
hours.
