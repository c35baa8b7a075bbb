# KLU: taken in run A, refused by the whole-loop and oscillator decks

**Failure.** CI ran over its 60 minutes with run A as its longest thread (41 to 44 CPU-minutes
a corner in the rehearsal of 65c8335). The sparse solver KLU was tried on three decks to cut
the matrix factor and solve time, which is about 13 % of run A's analysis time.

| deck | result with `.option klu` | run |
|---|---|---|
| run A, first 400 ns, tt | 120.3 s against 131.0 s of analysis, iterations 30330 against 30214, vc2 11 uV and the oscillator's edges 0.26 ps from the run without it | lead/klu |
| run B's operating-point deck (whole loop), tt | singular matrix at xpll.iref_cp, gmin stepping failed, "Transient op failed, timestep too small" | lead/loop_b-tt |
| oscillator sweep, tt -40 C | "The needed element doesn't exist in the matrix, but KLU mode cannot create a new element" for a `.nodeset` node, then out of memory | lead/vco-klu |

**Fix.** KLU stands in run A's deck only among the loop and oscillator decks; the pump and
buffer benches take it too (their notes). Run B and the oscillator bench keep the default
solver. With KLU and the counts and delay deck run side by side, loop_a read
freq_err_ppm 0.158 at tt, 0.545 at slow and 0.089 at fast (runs lead/loop_a-tt,
lead/loop_a-slow and lead/loop_a-fast, 2107, 1955 and 2005 CPU-seconds with one to six other
runs beside them), against 0.439, 0.301 and 0.235 before. Those moves are the single-edge wander of the settled phase (about 0.8 ps rms,
loop-run-a-settling.md) seen through slightly different round-off: the phase averaged over
25 reference cycles stays within 1.1 ps of its end value from 4.7 us on at tt and slow.
