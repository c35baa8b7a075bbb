# Divider: when each 2/3 cell reads its bit of M

Failure (logic model, before any transistor): the first 2/3 cell logic tried sampled mod-in
two input periods after it changed, so the mod pulse took 2 (T1 + T2 + T3 + T4), 30 VCO
periods, to run from cell 5 to cell 1, longer than the shortest output cycle (17): cells 3
to 5 read their bits of M in one M-register epoch and cells 1 and 2 in the next. A
cycle-by-cycle model of the five cells with latch delays (every modulus 17..33 held, the
plan's transitions, 100 random moduli) counted 356 of 500 output cycles right.

Cause: the read time of each cell's bit against clk_div (cell 1's mod out) was not designed.

Fix: the Vaucher-style latch arrangement now in cml23 and tspc23: mod-in is sampled half
an input period after q rises (mod latch open while ck is low), the swallow latch reads p
one input period after the cell's mod out rises. Cells 3 to 5 then read their bits just
before the fdiv edge that ends a cycle, cells 1 and 2 just after it (cell 1 one VCO period
after its mod out rises), so the M register may change from about 0.3 ns to about 3 ns after
cell 1's mod out (in the model: 1.07 to 10.7 VCO periods at 3.57 GHz) and every output cycle
counts the modulus loaded two fdiv edges before it.

Second failure in the same model: cell 5's extension (M[5]) acting at once made 31 to 32
and 33 to 17 miscount (45 to 90 of 237 cycles wrong, by 16 or 32). Cause: releasing or
holding cell 5 in the middle of a cycle takes away or adds the mod pulse that ends that
cycle. Fix: cell 5 samples its extension input on the falling edge of its clock, and is
held with q, s and mod low while bypassed (its mod out high so that cell 4 acts as the
last cell). Sampling on the rising edge, or holding q high, still miscounted in the model;
the falling edge with q held low counted all 237 cycles right.

The transistor check is the divider bench (the row divider_moduli).
