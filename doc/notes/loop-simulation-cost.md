# The whole transistor loop costs about 40 minutes a simulated microsecond

**Failure.** The plan runs the whole transistor loop at every corner, from near lock, for at
most 6 us at 50 steps a VCO cycle, inside a CI of 90 minutes on 8 cores (Epicycle-Tx
architecture, section "Corners and run time"; design review R18). The first cut of every block,
put together in `spice/pll.sp`, has about 1000 device instances: 500 low-voltage MOS (the
divider's TSPC cells, prescaler and level shifter, the pump's DACs, the PFD's kit flip-flops),
104 high-voltage MOS, 127 npn13G2 and 112 rppd. A 4 ns run of the loop deck at tt (2026-12-20,
on this machine) took 6.8 ms a Newton iteration, about 2.5 to 3 iterations a time step; at
6.35 ps a step that is about 40 minutes a simulated microsecond. 2.6 us, the plan's 2 us
frequency window after 0.3 us of start-up and 0.3 us of settling, then takes about 1.7 hours a
corner.

**Cause.** Each instance costs one model evaluation a Newton iteration whatever its size
(PSP about 7 us, npn13G2 about 4 us, rppd about 1 us here); units written as separate parallel
instances, static DAC switches and idle blocks (the prescaler) cost as much as switching ones.
ngspice has no bypass for these OSDI models, and the run is one thread.

A later run of the bench's first pass (0.3 us of power-up with every supply rising from 0,
the filter held at the lock voltage) ran for more than 26 minutes without ending and was
stopped; the whole 2.6 us run would take several hours a corner.

**Fix, in progress.** Fewer instances for the same circuits: parallel units as one instance
with m= or Nx=, TSPC cells and the level shifter with fewer devices. Until the loop fits, the
bench is configured as `loop_full`, which no row reads, so CI does not run it; `make` runs it at
tt; its rows (lock_tt, lock, power, npn_vce, npn_veb) stay in `signoff/pending`.
