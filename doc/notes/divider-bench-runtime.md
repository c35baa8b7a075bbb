# Divider bench: run time

The first divider bench took 948 s a point at tt (about 470 ns of simulated time, 2 s a
simulated ns), and its planted faults could not run in CI. Half of it was the M register
of six sg13g2_dfrbp_1 (204 transistors), 15 % the prescaler.

Cause, from ngspice's own accounting of 40 ns of the deck: 88 time points a simulated ns,
set by the largest step (a 25th of an input cycle), 4.3 Newton iterations a point, about
5 ms of matrix load an iteration. Device evaluation of the kit's OSDI models dominates: the
cost follows the instance count, not what the devices do.

First pass:
- The M register is the logic's own encoder register in d_cosim, its outputs delayed by the
  kit flip-flop's clock to output measured at the corner in a short deck of one
  sg13g2_dfrbp_1 (220 ps at tt), and driven through that flip-flop's output resistance
  (3.3 kOhm at tt, from its 10 to 90 % edge into 12 fF) into 8 fF of wire and the cells.
- The TSPC cell went from 66 to 58 devices and the prescaler from 39 to 37 (note
  tspc23-lean-cell).

That left the divider bench at 7.2 CPU-minutes at tt, 27 C and 8.2 at ss, 125 C (user time
of the whole bench), and the transitions alone (bench divtrans, 124 ns) at 3.8 to 4.6, over
the 6 minutes a point aimed at. Measured as ngspice's own transient analysis time (rusage),
the main deck took 269 s at tt for divtrans (10859 points, 45322 iterations) and 572 s for
the divider bench at tt, -40 C (18705 points, 97003 iterations: 5.2 a point, against 4.2
at 27 C).

Second pass, found in that divtrans record and in 35 ns of its deck:
- The run ended at a fixed time that allowed 130 input cycles for start-up and reset. The
  logic left reset 25 ns in, so the last 12 ns of the 124 ns were past the last checked
  fdiv edge. The deck now stops when the logic's run output rises and resumes for exactly
  the reset modulus, the sequence and 4 input cycles. The fixed time stays as a ceiling
  for a divider that never leaves reset.
- The transitions were 31, 32, 31, 33, 17, 33, 33, 17, 33, 17. The last two entries
  repeated 17 to 33 and 33 to 17 after a run of one, which 31, 33, 17 already holds, so
  they were dropped (50 input cycles). Every modulus is still played once, 18 to 30 in
  rising order, then the transitions: 21 output cycles and 539 input cycles in the divider
  bench, 8 and 227 in divtrans.
- ngspice kept every node of the deck. Saving only the vectors the bench reads cut the
  analysis time by 12 % with the same points, iterations and figures.
- KLU gave the same points, iterations and figures (npn Vce 1.246149 V in both) in 0.79 of
  the time on that 35 ns deck. The deck has no .noise, which KLU breaks.

Result, ngspice's transient analysis time of the main deck, signoff sim one bench and
corner at a time on the shared machine (runs divfast-1 to divfast-7 of build/sim), where
the time of one iteration varied from 3.4 to 5.9 ms with the machine's load:

| bench, point | before | after | iterations after |
|---|---|---|---|
| divtrans, tt | 269 s | 152 s | 36006 |
| divtrans, slow | not measured | 164 s | 34761 |
| divtrans, fast | not measured | 155 s | 45115 |
| divider, tt, -40 C | 572 s | 311 s | 84764 |
| divider, tt, 27 C | 7.2 min of user time, first pass | 314 s | 69043 |
| divider, tt, 125 C | not measured | 224 s | 65537 |
| divider, slow, -40 C | not measured | 383 s | 84984 |
| divider, slow, 27 C | not measured | 228 s | 67983 |
| divider, slow, 125 C | 8.2 min of user time, first pass | 245 s | 65328 |

Every figure the benches print came out as before at the points compared (divtrans at tt,
divider at tt, -40 C, and divtrans at slow against run divtrans-final3), except the power
and the input peak, which are averaged over the shorter record (20.4177 against
20.4147 mW, 0.261249 against 0.261234 V for divtrans at tt). The planted fault
modulus_minus_16 still fails divider_transitions with 2 moduli miscounted at tt, slow and
fast, and clkdiv_from_cell3 with 3 at tt and 2 at slow and fast, each run on a patched copy
of the tree.

The divider bench at slow, -40 C is the costliest point, with 5.1 iterations a time point.
It took 383 s, and 335 s with the same iterations when its deck was rerun alone at a
lighter load, against the 360 s aimed at.

Tried and left, on the same 35 ns deck at tt (npn Vce is the largest over 25 to 35 ns):

| largest step | points | iterations | npn Vce |
|---|---|---|---|
| input cycle / 50 | 6150 | 21340 | 1.2516 V |
| input cycle / 25 | 3086 | 12634 | 1.2461 V |
| input cycle / 22 | 2719 | 11607 | 1.2392 V |
| input cycle / 20 | 2472 | 11044 | 1.2364 V |
| input cycle / 16 | 1984 | 9530 | 1.2206 V |

A larger step saves iterations but reads the npn peaks low, so the bench keeps a 25th.
Gear integration at a 25th read 1.2396 V with 1 % more iterations. A 12th stopped with
"timestep too small" in the level shifter during start-up, and reltol 2e-3 saved nothing
(first pass). Looser abstol (1e-10) and vntol (1e-5) saved 2.5 % of the iterations, and
rshunt 1e12 none, so neither was kept.

The remaining start-up is fixed by the logic: three reset edges and the cycle after the
last one, at N_int, put the first checked edge 32 ns in at tt. One reset edge fewer (two
are the least that d_cosim's synchronous reset needs) would save 24 input cycles.

The 4096-cycle MASH sequence (bench divider_mash, about 29 us) is a make target of many
hours.
