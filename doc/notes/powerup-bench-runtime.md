# Power-up bench: one transient could not hold its time

**Failure.** The power-up bench ramps both supplies from 0 V with en low, raises en, lets
the bias block, the oscillator, cells 1 and 2 and the buffer start, then drops en. Its
budget is 3 CPU-minutes a point. At tt the bias block's output reaches 90 % of its current
about 250 ns after en, and the oscillator's tail follows through its own 50 kOhm, 2 pF
filter, so the oscillator is near its full swing only about 450 ns after en. One transient
at 20 ps steps (under 20 steps a cycle at 3.4 GHz) cost about 14 ms a step and had reached
only 231 ns after 160 s. Two other single-run settings failed as well.

| setting | result at tt |
|---|---|
| trap, 20 ps and 50 ps largest step | "Timestep too small" at 231 ns and 166 ns, as cells 1 and 2 woke up (trap at 10 and 15 ps ran past it) |
| gear, 50 ps and 200 ps largest step | ran in 143 s and 50 s, but the oscillator never started: gear at steps near a period damps the tank, and the kicks into it died away |

**Fix.** The bench is two transients and a DC point, each started from the state the one
before left.

| part | span | method, largest step | holds |
|---|---|---|---|
| rise | 0 to 30 ns before the disable (580 ns, 520 ns after en) | gear, 200 ps | supply ramp with en low, en, bias start, the blocks' currents settling |
| fall | 30 ns before to 30 ns after the disable | trap, 25 steps a cycle at 3.4 GHz | the oscillator at its settled tail (started by a 0.5 pC kick, under its swing), cells dividing, the disable and the bias switching off |
| off | DC, supplies up, en low | operating point | every tail off, the disabled state that finding R12 warns of |

The fall run starts from the rise run's end: every node inside the blocks gets its last
voltage as an `.ic`, except the coil's inner nodes, since both ends of an inductor cannot
be held. The oscillator does not run during the rise run (gear at 200 ps cannot follow it),
so osc_start_ns is taken from the oscillator's supply current, whose swing is set by its
tail current: the time from en until that current, less its value before en, reaches 90 %
of its settled value. bias_start_ns is the same for the bias block's itail_vco output.
npn_vce_max_v and npn_veb_max_v are the largest over both transients and the off state.

The off state's operating point went to NaN through the kit's npn self-heating network at
tt 125 C and slow -40 C ("Transient op failed, timestep too small"). With every tail off no
npn dissipates, so that deck alone runs on a copy of the blocks with selft=0 on every
npn13G2; the operating point at tt 125 C then converged.

The buffer's pair, four parallel one-emitter devices a side on one emitter node
(buffer-duty-mismatch.md), makes the fall run fragile. At 20 steps a cycle it stopped at
0.17 ns at tt ("Timestep too small" on a buffer npn). At 25 steps a cycle it runs at eight
points and stops at fast -40 C, 5.7 ns after the disable, on the same device (with gear, at
0.33 ns). A 10 Ohm emitter ballast on each device let that fall deck run to its end, but in
the next run of the whole bench the off state's operating point failed at tt 27 C, so the
ballast was taken out again. Fast -40 C stays open.

With the disable 450 ns after en and a 0.1 pC kick, at slow 125 C the oscillator's tail
current was still rising at the end of the rise run and its swing was 0.04 Vppd when en fell.
The disable is now 550 ns after en and the kick 0.5 pC, under the tank's swing.

The bench at every point (`signoff sim signoff/epicycle.toml powerup -j 2`) printed the
figures below, about 175 s of CPU a point.

| point | npn_vce_max_v | npn_veb_max_v | bias_start_ns | osc_start_ns | osc_swing_vppd | off_current_ua |
|---|---|---|---|---|---|---|
| tt -40 C | 1.2228 | 0.0424 | 172.5 | 458.5 | 0.709 | 582 |
| tt 27 C | 1.1871 | 0.0507 | 258.6 | 465.6 | 0.660 | 527 |
| tt 125 C | 1.1021 | 0.0535 | 381.6 | 481.4 | 0.522 | 470 |
| slow -40 C | 1.2203 | 0.0361 | 187.0 | 478.4 | 0.532 | 474 |
| slow 27 C | 1.1835 | 0.0281 | 276.3 | 482.3 | 0.483 | 432 |
| slow 125 C | 1.0911 | 0.0375 | 396.0 | 491.8 | 0.340 | 389 |
| fast -40 C | stopped | stopped | | | | |
| fast 27 C | 1.1988 | 0.0793 | 243.3 | 441.1 | 0.851 | 639 |
| fast 125 C | 1.1087 | 0.0678 | 366.2 | 466.6 | 0.715 | 567 |

The largest Vce comes in the fall run, on cell 2's latches (1.206 V at tt 27 C in an earlier
run of this bench, on the swallow latch's hold device).

The off current is the oscillator's own: its tuning ladder (250 uA) and base-bias divider
stay on from vdd33 with en low. The bias block, the cells and the buffer draw 2.3 uA there
at tt 27 C.
