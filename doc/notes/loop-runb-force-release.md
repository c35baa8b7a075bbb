# Run B: the force path's release disturbed the first measured cycle

**Failure.** The first runs of run B at tt opened the force path 1.5 ns before the first
measured reference edge. The first cycle then carried about 370 fC more net charge into the
filter than its lead time and the pump's current give: 315 fC against about -54 fC expected
(band 18, vforce 0.60 V, code 14), and 334 fC in a second run (band 19, vforce 0.65 V). Most
of it arrived on vc2, which rose 1.8 mV in that cycle while vctrl stayed within 15 mV of it,
so R2 can have carried at most about 20 fC of it. With that cycle in the fit the second run's
correction_ratio read 0.487; without it, 0.86.

**Cause.** Not traced inside the pump, which is another block's file. At the release vc2 fell
3 mV within 0.2 ns, then rose back over the next 5 to 10 ns, faster than R2 can feed it, so
charge still reached vc2 through the force path's switch after force_en fell. The complement
force_enb comes from one minimum kit inverter (sg13g2_inv_1) that drives the PMOS halves of
both switches and the tail's pull-down, about 600 um of gate, so those devices may stay on
for nanoseconds after force_en has fallen. The pump's owner should check the release edge.

The disturbance lasts about two cycles. With the release moved one reference period earlier
(9.5 ns before the first measured edge), the first measured cycle still carried 111 fC more
than the fit of the ten cycles gives (the others within 26 fC), and correction_ratio read
0.878 (tt, band 19, loop-b-3).

**Fix in the bench.** The force path opens two reference periods and 1.5 ns before the first
measured cycle, so the release's charge falls in cycles that are not measured. At tt
(loop-b-5) the ten cycles' charges then sat within 14 fC rms of their fit, and
correction_ratio read 0.865.
