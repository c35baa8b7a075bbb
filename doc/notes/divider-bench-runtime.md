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

Third pass, with the rehearsal of CI still at 3.2 to 4.2 CPU-minutes a point for divtrans
(4.65 in its planted faults) and 6.3 to 8.7 for the divider bench:
- The transitions bench is read for its counts alone (row divider_transitions), so its
  largest step is a 20th of an input cycle and the divider bench keeps a 25th for its npn
  peaks. Coarser steps failed at tt: at a 16th, 14th and 12th ngspice reported NaN in the
  npn's temperature limiting and stopped with "timestep too small" on the npn of the level
  shifter's fdiv channel (xqfd2), at 33.5, 11.5 and 4.9 ns. A 10th failed the same way at
  fast, where a 12th, 14th and 16th ran, as a 16th did at slow. A 20th ran at all three
  corners with no rejected time point.
- The flip-flop deck stops at 12 ns instead of 21 ns, after the clock edge at 11 ns that
  makes q fall. Its third cycle only repeated the rise at 6 ns (the same delay to 0.01 ps).
  At tt, -40 C the clock to output stayed 218.104 ps and the 10 to 90 % edge went from
  80.4478 to 80.4449 ps, which leaves the main deck's text unchanged; the deck's CPU time
  went from 9.4 to 5.7 s.

The transitions bench at a 20th, against the 25th, each point's deck otherwise unchanged
(ngspice's counts; runs base-divtrans-slow and divtrans-slow of build/divcut, and the
rehearsal's tt and fast decks rerun with the step alone changed, runs exp/t20 and exp/f20):

| corner | points | iterations | npn_vce_max_v | mod_setup_ps | mod_hold_ps |
|---|---|---|---|---|---|
| tt | 8638 to 6912 | 36468 to 31821 | 1.24642 to 1.23807 | 631.78 to 631.29 | 434.55 to 434.16 |
| slow | 8486 to 6793 | 33209 to 28498 | 1.22686 to 1.22062 | 246.27 to 244.55 | 679.47 to 679.02 |
| fast | 8568 to 6864 | 45388 to 38538 | 1.23047 to 1.22584 | 826.70 to 826.46 | 260.09 to 259.82 |

Every cycle counted the same, with the same distance from a whole cycle to 0.001, and
every checked fdiv edge moved by less than 0.9 ps. The power stayed within 0.0001 mW, the
input peak within 0.6 mV, mod_delay_ps within 0.5 ps and fdiv_high_ns within 0.7 ps. The
npn peaks read 5 to 9 mV lower; no row reads them from this bench, but the crossings runs
(make crossings) print the ones of this bench.

On this machine, with two runs at a time, the bench took 136, 118 and 170 s of CPU at tt,
slow and fast (runs divtrans-tt, divtrans-slow and divtrans-fast of build/divcut, 3.9 to
4.4 ms an iteration), against 209 s at slow before (run base-divtrans-slow, 6.2 ms an
iteration). At the rehearsal's 5.2 ms an iteration the new counts come to about 2.9, 2.6
and 3.5 CPU-minutes, still over the 2 aimed at. The divider bench's main deck is unchanged
(85233 iterations at tt, -40 C, every figure the same, runs base-divider-tt-m40 and
divider-tt-m40), so it stays over its 6 minutes at -40 C.

On the first 35 ns of the fast deck at a 20th (runs exp/oA to exp/oD), abstol 1e-10 with
vntol 1e-5 and reltol 2e-3 each saved 1.9 % of the iterations (13427 to 13176 and 13174),
and gear integration cost 1 % more, so none was kept.

The planted faults still fail divider_transitions at a 20th at all three corners, each on
a patched copy of the tree, with as many moduli miscounted as at a 25th: modulus_minus_16
2 at tt, slow and fast, clkdiv_from_cell3 3 at tt and 2 at slow and fast, and
divider_extra_count 2 at each (runs fault-NAME-CORNER of build/divcut).

The remaining start-up is fixed by the logic: three reset edges and the cycle after the
last one, at N_int, put the first checked edge 32 ns in at tt. The first reset edge is the
fdiv pulse of the supply ramp (0.7 to 0.8 ns), and the encoder's M register holds N_int
from that edge on (M[4] rises 0.22 ns after it). Cell 1 starts to divide only at about
4 ns, while the replica's level is still 0.45 V short of its own (at tt), and that level
still rises by 9 mV a ns at 11 ns. The first fdiv edge of a whole cycle falls at 9.7 to
11.5 ns.

Two reset edges (NRST 2 in the sequence module of benches/cosim, with T_SETTLE at 20 ns so
that the npn, input and power window still holds the first checked cycle, which then starts
at 23.4 ns at slow) save 24 input cycles. This was run on a copy of the tree only (runs
nrst2-* of build/divcut), against the same bench at three reset edges:

| bench, point | points | iterations | figures |
|---|---|---|---|
| divtrans, tt, a 20th | 6912 to 6432 | 31821 to 29582 | counts the same, fdiv edges within 0.2 ps |
| divtrans, slow, a 20th | 6793 to 6313 | 28498 to 26425 | counts the same, fdiv edges within 0.8 ps |
| divider, tt, -40 C | 16259 to 15659 | 85233 to 81901 | npn_vce_max_v 1.26218 to 1.2611 V, mod_setup_ps 665.595 to 665.911, mod_hold_ps 405.126 to 405.131, fdiv edges within 0.05 ps |

The three planted faults then still failed divider_transitions at tt with 2, 3 and 2 moduli
miscounted. A single reset edge (the ramp's pulse alone) saves 48 input cycles, but the
window would then have to open at about 11 ns, where the replica's level is still about
25 mV short of its own.

The 4096-cycle MASH sequence (bench divider_mash, about 29 us) is a make target of many
hours.
