# The oscillator bench found no operating point with cell 1 in it

**Failure.** The oscillator bench loads the VCO with cell 1 of the divider (cml23), wired
straight to the outputs, and with the buffer. With a powered cell 1 in the deck, ngspice's
operating point failed: every node went to NaN at the first iteration ("Transient op failed,
timestep too small" after gmin and source stepping). It failed with cell 1's reference current
at zero, with `.option rshunt=1e8` or `1e9` at some bands or corners and not others, with cell
1's supply started at 2.5 V, with a 40 or 100 uA pull on one output to break the clock's
symmetry, with `.ic` on cell 1's latch outputs and with `optran 0 0 0 1n 1u 100n`. With cell 1's
supply ramped from 0 V the operating point converged, but the first time step failed ("trouble
with xc1.xqcfp", the clock follower whose base sits on outp while its collector is at 0 V).
Without cell 1, every operating point converged.

**Cause.** Not traced inside the kit's models. From the all-zero first guess the self-heating
npn13G2 and rppd models of a powered cml23 return NaN, and nothing in the continuation methods
recovers from it.

**Fix.** Two short decks run before the sweep: the operating point of the oscillator and
buffer alone, and a 3 ns transient of cell 1 alone, powered up from 0 V with its supply,
reference current, held inputs and clock inputs ramped together over 0.5 ns to their levels in
the bench (the clock inputs to the oscillator's output level). In the bench's own operating
point cell 1's nodes are held at the end levels of that power-up (`.ic`, released at t = 0)
and every other node starts from the oscillator's operating point (`.nodeset`). Cell 1 is then
on its own supply from t = 0, wired straight to the outputs with no switch. The two decks take
about 5 s. With a first guess only (`.nodeset` on cell 1's nodes too) the operating point
still failed at tt -40 C, and the power-up with `uic` stopped at tt 125 C ("trouble with
xc1.xqw6"). With the present decks it converged at tt -40, 27 and 125 C, slow -40 and 125 C
and fast -40 and 125 C (scratch runs, band 0 or 31), and at every point listed in
vco-bench-runtime.md.
