# The oscillator bench takes about an hour a point

**Failure.** The oscillator bench (`benches/vco.py`) sweeps every one of the 32 bands over
vctrl 0.2 to 1.0 V in 25 mV steps at 200 time steps a cycle, with the oscillator's real loads
(cell 1 of the divider and the buffer). At tt 27 C it took about 62 minutes on one core of this
machine, shared with other runs (2026-12-20, run by the bench's own sweep code outside signoff).
Its rows (range_low, range_high, band_overlap, npn_vce_vco, npn_veb_vco) run it at the three
corners and at -40 and 125 C: nine points, about nine core-hours, more than CI's whole budget of
90 minutes on 8 cores.

**Cause.** Each level is already short (1.45 ns, of which the last 1.2 ns are measured); the
bench makes about a million time steps a point. Cell 1 of the divider, a load the plan asks for,
is 55 % of the time: its 85 device instances cost more than the oscillator itself.

**Fix, in progress.** The bench is configured as `vco_full`, which no row reads, so CI does
not run it and its rows stand in `signoff/pending`; `make vco` runs it at tt. A cheaper bench
(fewer instances in cell 1 and the oscillator, see the loop's note on simulation cost) is the
way back into CI.
