# Power-up bench: the oscillator was kicked on a tail still rising

**Failure.** The power-up bench kicked the oscillator 520 ns after en, at the start of its
fall run, so the oscillator never started while its tail came up. A bias block whose
start-up overshoots its final current would have passed both power-up rows. The tail was
also far from settled at the kick. It follows the bias block through the oscillator's own
50 kOhm, 2 pF filter, and the oscillator's supply current above its level before en still
rose at the end of the rise run.

The table below gives that current at the kick against its final value. The old bench ran
as `signoff sim signoff/epicycle.toml powerup --corner tt --at temp=27` (run base-tt27) and
`--corner slow --at temp=125` (run base-slow125). Copies of their rise decks, with en falling
2 us after en and a 1 ns largest step, were run by ngspice alone (runs a2 and s2).

| point | at the kick (580 ns) | final | within 0.1 % after en | npn_vce_max_v then | osc_swing_vppd then |
|---|---|---|---|---|---|
| tt 27 C | 2.95 mA (81 %) | 3.64 mA | 1.24 us | 1.1891 | 0.660 |
| slow 125 C | 1.81 mA (56 %) | 3.21 mA | 1.64 us | 1.0918 | 0.340 |

The fall run therefore held the oscillator at 56 to 81 % of its tail. The vco bench judges
the oscillator at its settled tail, but the cells' stress as the oscillator drives them
through the disable was read at the lower swing.

**Cause.** The disable was placed 550 ns after en, after the bias block's start, and the
bench took the settled values as the largest over the last 20 ns of the rise run without
checking that the run had settled.

**Fix.** Two remedies were weighed: kick the oscillator as its tail comes up, or bound the
tail's overshoot after en. A kick during the rise needs the fall run's 8.4 ps trap step from
about 200 ns after en until the tail settles, 1.2 to 1.6 us after en. The fall run's 60 ns
cost 150 to 200 s of analysis time on the shared machine, so that span would cost about an
hour a point against the bench's budget of 3 CPU-minutes. The bound costs no simulation beyond a
rise run long enough to settle, so the bench now prints tail_overshoot_pct for a project
row at 2 %.

| change | value |
|---|---|
| disable | 2 us after en (was 550 ns) |
| rise run largest step | 1 ns gear (was 200 ps) |
| tail_overshoot_pct | largest \|I\| after en over its final value, of the bias block's itail_vco output and of the oscillator's supply current above its level before en |
| final value | mean of the rise run's last 200 ns, which must stay within 0.1 % of it, or the bench fails |

The rise run follows no RF, since gear at these steps damps cell 1's free-running. On a copy
of the tt 27 C rise deck (run a1, 580 ns), the 1 ns step read each npn's largest Vce
within 2.6 mV of the 200 ps step and the same largest value (1.171092 V), in 21 s of
analysis time against 65 s. The oscillator's swing follows its tail current, so a tail
within 2 % of its final value keeps the swing within about 2 % of the one the fall run reads, against at least
147 mV of margin to 1.4 V.

The bench at all nine points printed the figures below, from
`signoff sim signoff/epicycle.toml powerup --corner C --at temp=T -j 2` in runs powerup-tt27,
powerup-tt, powerup-fast, powerup-slow125 and powerup-slow. CPU is the bench's
own total on a machine shared with other jobs, where the old bench took 234 s at tt 27 C
(run base-tt27). The rise run now takes 29 to 53 s of analysis time against 65 to 72 s.

| point | npn_vce_max_v | npn_veb_max_v | bias_start_ns | osc_start_ns | osc_swing_vppd | tail_overshoot_pct | CPU s |
|---|---|---|---|---|---|---|---|
| tt -40 C | 1.2472 | 0.0425 | 173.6 | 584.6 | 0.823 | 0.0005 | 255 |
| tt 27 C | 1.2050 | 0.0507 | 264.2 | 615.2 | 0.795 | 0.0008 | 211 |
| tt 125 C | 1.1472 | 0.0533 | 429.7 | 715.7 | 0.741 | 0.0027 | 242 |
| fast -40 C | 1.2529 | 0.0771 | 161.0 | 491.0 | 0.966 | 0.0001 | 243 |
| fast 27 C | 1.2012 | 0.0793 | 247.0 | 525.0 | 0.934 | 0.0001 | 213 |
| fast 125 C | 1.1275 | 0.0677 | 403.6 | 626.6 | 0.872 | 0.0005 | 250 |
| slow -40 C | 1.2414 | 0.0361 | 188.5 | 687.5 | 0.707 | 0.0032 | 260 |
| slow 27 C | 1.2275 | 0.0281 | 284.4 | 717.4 | 0.681 | 0.0047 | 231 |
| slow 125 C | 1.1879 | 0.0373 | 457.9 | 815.9 | 0.630 | 0.0122 | 229 |

Every largest Vce comes in the fall run. It is on cell 2's gate 1 program device (xq1c) at
tt and fast -40 C and at fast 27 C, on cell 2's swallow-latch hold device (xqw6) at fast 125 C, and on
cell 1's xqw6 at tt 27 C, tt 125 C and every slow point. At slow 125 C it rose by 96 mV, with the
oscillator's swing from 0.34 to 0.63 Vppd. A still, monotonic tail reads a few thousandths
of a percent, about half the drift over the last 200 ns. The bias block's output alone read
at most 0.00014 % (tt -40 C).
