# Buffer bench: operating points and a repeated run over the plan's run time

**Failure.** The buffer bench cost 76 to 125 CPU-seconds a point in the clean-clone
rehearsal of CI (slow 125 C the most), against the plan's 90. Its rows run 29 points.

**Cause.** The bench's deck runs four transients in one ngspice control block: three band
search runs of 6.1 ns and the record of the chosen band, 10 ns. A copy of the slow 125 C
deck with `rusage` after each transient took 109.0 s, 22315 Newton iterations and 4935
time points. Each transient starts with an operating point that fails plain Newton ("The
temperature limiting function received NaN") and converges by gmin stepping in about 394
iterations. With the default sparse solver those took 8 to 11 s each, about a third of the
deck. The record also repeated the first 6.1 ns of a search run. In all 29 points of the
rehearsal the second search run, the first band the prediction asked on its own, was the
band chosen, and the record ran that band again from the operating point.

**Fix.** Two changes, neither of which alters what is simulated or read.

| change | effect at slow 125 C |
|---|---|
| KLU (`.option klu`) | one operating point 6.0 s to 2.6 s; the deck 109.0 s to 64.3 s, 21951 iterations, time points unchanged |
| the record shares a search run | one transient and one operating point fewer |

The first band the prediction asks on its own (not pushed between the bands already read)
is run to the record's end, 10 ns, and that run is kept. When the search chooses it, the
kept run is written as the record. Otherwise the chosen band is run again to 10 ns, as
before. The log says which with a line `record band N from its search run` or `from a run
of its own`. The bench's check that its record reads the chosen band within 0.5 MHz of the
search also catches a kept run of another band, whose early read lies a band (about 18 MHz)
away. The unit tests run the search on a made-up oscillator and check the record's frequency
on both paths. A copy that wrote the last run in place of the kept one, and a copy that
always wrote the kept one, each failed them. The search reads the
same cycles from 4.5 ns in a run of 10 ns as in one of 6.1 ns, since the step is fixed at
1/50 of a cycle at 3.4 GHz (band 25 read 3.13446 GHz either way).

The window was not shortened. A 2 ns window from 6 ns read the swing 0.08 % lower at slow
125 C.

**Results.** Runs are `signoff sim signoff/epicycle.toml buffer --corner C --at temp=T -j 1`.
At slow 125 C (build/pumpcut/buf-slow-125-before and buf-slow-125) every printed figure was
the same before and after: band 25 at 3.1364 GHz, swing_vppd 0.81011, duty_error_pct
0.0025407, in_swing_vppd 0.57434, cell1_ratio 1.9999, buf_power_mw 17.007. The point took
98.8 and 51.0 CPU-seconds. The deck alone, in copies with `rusage`, went from 109.0 to
50.6 s, from 22315 to 17180 Newton iterations and from 4935 to 3867 time points.

At tt 27 C with two mismatch samples (`--samples 2 -j 2`, build/pumpcut/buf-tt-s2) every
run kept its search run of band 18 as the record. The figures equal the rehearsal's of the
same points: swing_vppd 0.860295, 0.870584 and 0.874862, duty_error_pct 0.000839283,
0.321844 and 0.150004. The points took 37.4, 36.9 and 40.8 CPU-seconds (107.2, 108.4 and
107.8 in the rehearsal, with eight runs at once). At fast -40 C (build/pumpcut/buf-fast-m40)
the record was band 10's search run, every figure equalled the rehearsal's (swing_vppd
0.901814, duty_error_pct 0.000129577), and the point took 39.0 CPU-seconds (113.2 in the
rehearsal).
