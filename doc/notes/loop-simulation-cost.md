# The whole transistor loop cannot settle inside CI

**Failure.** The first cut of every block, put together in `spice/pll.sp`, has about 1000
device instances: 500 low-voltage MOS (the divider's TSPC cells, prescaler and level shifter,
the pump's DACs, the PFD's kit flip-flops), 104 high-voltage MOS, 127 npn13G2 and 112 rppd. A
4 ns run of the loop deck at tt took 6.8 ms a Newton iteration, about 2.5 to 3 iterations a
time step; at 6.35 ps a step that is about 40 minutes a simulated microsecond, and a run of
the bench's first pass (0.3 us of power-up) ran for more than 26 minutes without ending.

**Cause.** Each instance costs one model evaluation a Newton iteration whatever its size
(PSP about 7 us, npn13G2 about 4 us, rppd about 1 us here), and ngspice has no bypass for
these OSDI models. The run is one thread.

**Fix.** The loop bench runs two shorter runs in place of the whole loop's settling. Run A
settles the loop with the bias, PFD, pump and filter in transistors and the oscillator and
divider as XSPICE event models (`benches/loop.py`); run B runs ten reference cycles of the
whole transistor loop from run A's end state (`benches/loop_b.py`). The whole loop's own
settling is `make loop-full`, outside CI.

Run A is still over its share of the bench (about 15 minutes). The table below gives the
costs measured at tt in the first whole bench (`signoff sim signoff/epicycle.toml loop
--corner tt`), on a machine running about eleven other simulations.

| part | simulated | time |
|---|---|---|
| oscillator counts (six ngspice runs) | 7.5 ns each | 2.7 min elapsed |
| divider delay (cell 1 and level shifter) | 64 ns | 2.2 min elapsed |
| run A, first pass | 100 ns | 24 s of analysis |
| run A, second pass | 6.1 us | 1788 s of analysis (293 s a simulated us) |

The second pass took 58739 accepted and 12675 rejected time points (about 75 a reference
period, most of them at the reference's and fdiv's two edges) and 5.6 Newton iterations an
accepted point, at 5.4 ms an iteration.

With 5 us of settling (loop-run-a-settling.md) the second pass simulates 7.1 us: 1817 s of
analysis at tt by hand on the same loaded machine (256 s a simulated us), about twice run A's
share. In the bench runs with 5 us the second pass took 2297 s of analysis
at tt and 1967 s at slow, run beside each other and other simulations.
