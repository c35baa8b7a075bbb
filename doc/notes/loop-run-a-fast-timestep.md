# Run A stops at the fast corner

**Failure.** In the CI rehearsal of 2026-12-20, run A of the loop bench stopped at the fast
corner (ff, 1.26 V, 3.465 V, -40 C) with "Timestep too small" at 199 ns, about 100 ns after the
force path was released. ngspice named the bias block's start-up transistor xq3 (npn13G2 under
the hv NMOS cascode). The rows lock, lock_count, lock_correction, npn_vce and npn_veb were
therefore not measured at fast.

**Cause.** Not the start-up transistor. Run A's deck from that rehearsal, rerun alone to
600 ns with one change at a time, stopped in the same way at a different place each time:
50 fF on xq3's collector (199 ns, node iref), a 2 MOhm bleed on it (183 ns, xq3 again), 50 fF
on the start-up node (367 ns, node xbias.vn4 of the vforce DAC), gear (191 ns, xbias.vn4),
reltol 1e-4 (544 ns, a PFD node), gmin 1e-10 (111 ns, xq1a), a tighter abstol (183 ns, node
ref), a 100 ps fdiv edge (279 ns, node ref). Every one of these stops falls 7.0 to 7.7 ns into
a reference period, where the behavioural divider's fdiv edge reaches the PFD. Xq3 was
saturated the whole time (collector at 18 mV, base at 0.76 V) and quiet. The largest time
step of 1 ns lets the step before that edge span most of a nanosecond, and the Newton
iteration at the edge then fails however small the step is cut, wherever the largest
residual happens to be.

**Fix.** Run A's largest time step is 0.5 ns. The same deck ran to 2 us at 0.5 ns and at
0.25 ns with no stop, in 386 s and 403 s, against about 400 s for 2 us at 1 ns where it ran,
so the smaller step costs nothing. The loop bench at fast (`signoff sim signoff/epicycle.toml
loop --corner fast`, run lead-fast) then ran run A to its end: band 11, pump code 14, force code
31, freq_err_ppm 0.615. Run B's first pass still found no operating point at fast in that run
(loop-runb-operating-point.md).
