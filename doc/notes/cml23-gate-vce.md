# cml23: gate lower device at 2 Vbe

Failure: the first divider bench run (tt, four moduli) printed npn_vce_max_v = 1.72 V,
over the 1.4 V BVCEO minimum, on the lower-pair device of each AND gate whose collector
goes straight to the gate's output (xq1d, xq2d, xq3d in both cells).

Cause: that device's collector sits on the output load (vdd33, or vdd33 - 0.3 V) while its
emitter is at the lower level, two Vbe down: the stack error of finding R9 inside the
gates, although the latches were right.

Fix: a shield npn in that branch (xq1e, xq2e, xq3e), base on vdd33, so the lower device's
collector sits one Vbe under vdd33 and each device holds about one Vbe.
