# Run B: the whole loop's operating point with the divider powered

**Failure.** Run B must start from the operating point with the bias up, since the bias takes
0.3 to 1 us to start from a supply ramp. The first deck therefore held vdd33 and vdd at their
values from the start and raised only the divider's own pins, vdd33d and vddd, from 0 V over
0.5 ns. Its transient stopped at the first time step ("Timestep too small", at 64 fs) after
"The temperature limiting function received NaN" and dynamic gmin stepping in the operating
point. An oscillator count deck with cell 1 on a supply raised from 0 V stopped in the same way.

**Cause.** The oscillator's outputs are biased from its replica near vdd33 - 0.15 V whatever
the divider does. With cell 1 unpowered, its clock followers' base-collector junctions are
forward-biased at the operating point (the count deck's outp sat at 1.23 V). Why the
transient then fails at its first step was not found.

A second deck fed the oscillator and the buffer from vdd33d as well, so that everything on
the clock path rose together. It ran, but the tank's 3.3 V step reached the filter's last
node through the varactor couplings: vc3 rose about 0.5 V above vctrl during the ramp, fell
70 mV below it by 15 ns and was still 25 mV low at 40 ns (band 13, vctrl forced to 0.6 V, tt).
The oscillator's frequency drifted with it, so the loop no longer started in lock.

**Fix.** Every supply is up at the operating point, divider included. ngspice finds that
operating point only from a guess: without one, gmin and source stepping both failed after
37,700 Newton iterations. `benches/loop_b.py` builds a `.nodeset` from two short decks. The
first is the loop deck's own operating point with an empty divider. The second is the divider
alone, powered up from 0 V over 0.5 ns with its clock held at the oscillator's output level
and M at 0, as the loop deck holds them at the operating point, and run 3 ns. With that guess
gmin stepping still fails, but source stepping converges in about 4,000 iterations (60 to
80 s at tt). The latches leave the operating point already resolved, the filter's three
nodes start at the forced voltage, and the oscillator starts from a current kick into its
tank at 1 ns. Pass 1 and pass 2 share the deck up to the reference, so they share this
operating point and the divider's first edges.

**Still open at the fast corner.** At fast (ff, 1.26 V, 3.465 V, -40 C) neither operating point
was found: the deck with the divider left out failed gmin and source stepping and the
transient operating point, and so did the whole deck with the divider's guess alone (run loop-b-5f, on the
working tree's blocks of that time). Run B at fast stops there.

**Also open at the slow corner.** In the CI rehearsal of 2026-12-20, run B's first pass at slow
(ss, 1.14 V, 3.135 V, 125 C) stopped with "Transient op failed, timestep too small" after gmin
and source stepping failed, on the blocks as committed. The guess decks were not changed for
it; a guess taken at the corner's own temperature for the bias block's start-up nodes is the
next thing to try.
