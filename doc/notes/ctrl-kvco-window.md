# Cold start: Kvco counts of 160 reference cycles

The first sequence counted 275 reference cycles (2.2 us) at each of 0.35, 0.6 and 0.85 V and
released the loop 10.9 to 11.7 us after the start, which left about 3 us for an acquisition
that takes 4 to 5 us. Each count is read by a least-squares line through every prescaler
sample of its window (two running sums), whose error falls far faster with the window's
length than a plain count's one count in about 1,700, so the windows were cut to 160 cycles
(1.28 us). With the fit's scale (N + 1)(N + 2) / 6 = 4347 the pump code and the lock code
were recomputed. At tt the logic chose the same bands and pump codes on all fourteen logic
cases, and the release came 2.9 us earlier (runs of 2026-12-22 on model/params_tt.json).
