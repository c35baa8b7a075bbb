# pump: the settling and gain rows made the pumpdc bench six times as long

**Failure.** With the rows icp_settle and icp_gain_sustained added, the pumpdc bench cost
278.6, 202.9 and 241.1 CPU-seconds a point at tt, slow and fast (runs
build/pumprows/pumpdc-CORNER), against 34 to 41 before. The pulsed step deck took about
140 s of that and the two gain decks about 64 s. A planted fault on pumpdc's rows reruns the
bench at every corner.

**Cause.** The step deck ran 3 x 62 reference cycles of PFD pulses at 50 ps edges, because
its settling was read from the charge of each cycle. The gain decks run 54 cycles each, and
the edges set their time steps.

**Fix.** The rows moved to a bench of their own, pumpstep (`python3 benches/pumpdc.py
pumpstep`), and both decks were made cheaper.

1. The step deck now holds the pump currents on, with no pulses (pump-gate-line-settling.md),
   over 2.42 us at a 3 ns largest step. A copy at tt took about 950 time points and 3300
   Newton iterations, 680 of them in the operating point of the three bias blocks.
2. The gain decks hold one cycle before the widening in place of four, at a 2 ns largest
   step in place of 1 ns and reltol 3e-3. Copies at tt took 9717 Newton iterations for the
   sustained deck, against 11902 before (build/pumpstep/t/gc1 and gbase), and the gains moved
   by 0.1 % or less at every corner (pump-dummy-sustained-widening.md).

Two faults of the first static deck were found and fixed on the way.

- With the trapezoidal rule, the held sources' currents rang from point to point by about
  30 uA after every event and never decayed, so the deck uses Gear.
- At a 10 ns largest step the latest settling at tt read 77.3 ns, against 83.4 ns at 1 ns
  (copies build/pumpstep/t/gear and h1). The truncation-error control did not shorten the
  steps there, so the largest step is set by hand. 3 ns reads within 1 ns of 1.5 ns at every
  corner.

**Results.** The table lists the CPU-seconds of each point, from `cpu_seconds.txt` of runs
build/pumpstep/pumpdc-CORNER and pumpstep-CORNER (signoff sim with a copy of the
configuration that names the new bench). The machine's load average was about 4 during
these runs, so the times are high by an unknown share. An earlier run of pumpstep with 200 ps input edges,
otherwise the same, took 84.0, 70.6 and 61.5 s. A repeat at tt with the final file
(build/pumpstep/pumpstep-tt-final) printed the same figures in 104.2 s.

| corner | pumpdc before | pumpdc | pumpstep |
|---|---|---|---|
| tt | 278.6 | 62.9 | 88.5 |
| slow | 202.9 | 66.4 | 84.8 |
| fast | 241.1 | 64.8 | 89.2 |

pumpstep stays above 1.2 CPU-minutes a point. The two gain decks take about 19500 of its
23000 Newton iterations. pumpdc stays just above 60 CPU-seconds. At tt its operating points
dominate, which go through gmin stepping at every temperature: the DC deck took 31 s whether
it swept in 25 or 50 mV steps, and the level deck 18 s for nine operating points.
