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
| fall | 30 ns before to 30 ns after the disable | trap, 8.4 ps | the oscillator at its settled tail (started by a 0.5 pC kick, under its swing), cells dividing, the disable, cell 1 free-running and the bias switching off |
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

At fast -40 C the fall run stopped 5.7 ns after the disable ("Timestep too small" after "The
temperature limiting function received NaN", trouble with xbuf.xq2d). With 25 steps a cycle
at 3.4 GHz (11.76 ps) it ran at the other eight points. The buffer is not the cause. ngspice
names the self-heated npn it loads first, the buffer's last device, whatever block the NaN
came from. Copies of the stopped fall deck were run with selft=0 on some of the npn.

| selft=0 on | result |
|---|---|
| buffer | stopped at 35.95 ns, trouble with xc2.xqw6 |
| oscillator pair | stopped at 35.95 ns, trouble with xbuf.xq2d |
| cell 2 | stopped at 35.73 ns, trouble with xbuf.xq2d |
| cell 1 | ran to its end |
| cells 1 and 2 | ran to its end |
| every npn | ran to its end |

**Cause.** About 4 to 5 ns after the disable the oscillator's tail is off and its outputs
sit balanced. Cell 1 then free-runs at 6.2 to 6.9 GHz until its own tail goes off, about
20 ns after the disable, and cell 2 follows at half that rate. An 11.76 ps step gives that only
12 steps a cycle. At fast -40 C a Newton iteration there ended in NaN, which reached the
self-heating network of cell 1's npn (with selft=0 on cell 1 alone the deck ran). ngspice's
limiting function replaces a NaN only the first time in a run, and the time step then fell
to 1.5e-23 s.

**Fix.** The fall run's largest step is 8.4 ps, 17 steps a cycle of cell 1's free-running
and 35 a cycle of the oscillator. The same stopped deck was run with other settings.

| setting | result | analysis time |
|---|---|---|
| trap, 11.76 ps | stopped at 35.73 ns | 83 s to the stop |
| trap, 11.76 ps, trtol=2 | stopped at 36.20 ns | 93 s to the stop |
| trap, 8.4 ps | ran | 124 s |
| trap, 5.88 ps | ran | 163 s |

At 8.4 ps and 5.88 ps that deck read the same largest Vce within 0.5 mV (1.2264 and
1.2267 V), the same largest reverse Veb (0.0771 V) and the same free-running rate of cell 1
(6.93 and 6.92 GHz). The cells' self-heating stays in the run, because it moves the
largest Vce by 8 mV (1.2347 V without it, at 11.76 ps). Earlier tries, a 10 Ohm emitter
ballast on each buffer device (the off state's operating point then failed at tt 27 C) and
gear at 0.33 ns, were dropped.

With the disable 450 ns after en and a 0.1 pC kick, at slow 125 C the oscillator's tail
current was still rising at the end of the rise run and its swing was 0.04 Vppd when en fell.
The disable is now 550 ns after en and the kick 0.5 pC, under the tank's swing.

The bench at every point with the 8.4 ps fall run (`signoff sim signoff/epicycle.toml powerup
--out build/sim/pwrfast-all -j 2`) printed the figures below, and every point met both rows.
The CPU column is ngspice's own analysis time of the rise and fall runs (rusage trantime in
their logs), without the off state's operating point. On the shared machine it varied from
run to run. Slow 27 C read 184 s there (58 s of it the rise run) and 161 s when run alone
(`--corner slow --at temp=27`, rise 41 s), with the same figures.

| point | npn_vce_max_v | npn_veb_max_v | bias_start_ns | osc_start_ns | osc_swing_vppd | off_current_ua | CPU s |
|---|---|---|---|---|---|---|---|
| tt -40 C | 1.2228 | 0.0424 | 172.5 | 458.5 | 0.710 | 582 | 131 |
| tt 27 C | 1.1891 | 0.0507 | 258.6 | 465.6 | 0.660 | 527 | 109 |
| tt 125 C | 1.1049 | 0.0535 | 381.7 | 481.5 | 0.523 | 470 | 135 |
| slow -40 C | 1.2209 | 0.0361 | 187.1 | 478.5 | 0.532 | 474 | 160 |
| slow 27 C | 1.1862 | 0.0281 | 276.3 | 482.3 | 0.484 | 432 | 184 |
| slow 125 C | 1.0918 | 0.0375 | 396.0 | 491.8 | 0.340 | 389 | 154 |
| fast -40 C | 1.2264 | 0.0771 | 159.8 | 428.2 | 0.903 | 709 | 127 |
| fast 27 C | 1.1992 | 0.0793 | 243.3 | 441.1 | 0.852 | 639 | 108 |
| fast 125 C | 1.1136 | 0.0678 | 366.2 | 466.6 | 0.716 | 567 | 108 |

The largest Vce comes in the fall run on cell 2, from 7 ns before to 1.5 ns after the
disable. It is on gate 1's program device (xq1c) at -40 C and at fast 27 C, and on the
swallow latch's hold device (xqw6) at the other points. The largest reverse Veb is on the
bias block's npn as the block switches off, except at slow -40 C, where it is on cell 1's
xq1c in the off state.

The off current is the oscillator's own: its tuning ladder (250 uA) and base-bias divider
stay on from vdd33 with en low. The bias block, the cells and the buffer draw 2.3 uA there
at tt 27 C.

**Later finding.** The statement above that the fall run starts the oscillator at its settled
tail did not hold: at the kick the tail had reached 81 % of its final current at tt 27 C and
56 % at slow 125 C. The disable now comes 2 us after the enable and the rise run ends
settled, and the figures of the table above are superseded (`powerup-oscillator-tail.md`).

**Second cut.** In the CI rehearsal of commit 65c8335 the bench took 209 to 252 CPU seconds
a point against the plan's 180, with 151 to 193 s of analysis time in the fall run (7186
time points). That run held 30 ns of oscillation before the disable, though the oscillator
reaches its final swing (within 1 mV) about 10 ns after its kick at all nine points of that
rehearsal. After that the largest Vce over all npn stays within 0.3 mV from one 5 ns window
to the next, except a 0.7 mV rise within 10 ps of the disable at tt 27 C (copies of the
rehearsal's fall decks at fast -40 C and tt 27 C with all node voltages kept,
build/vcocut/base-pu-fast-m40 and base-pu-tt-27). The disable stays in the fall run, but the
oscillator's phase at that instant changes with the run's start. The fall run now starts 16
ns before the disable and reads the swing over the last 5 ns before it, against 10 ns. The
30 ns after the disable stay, since cell 1 free-runs for 20 to 25 ns and the bias block's
npn reach their largest reverse Veb up to 27 ns after en falls (slow 125 C). The step is
unchanged. The rise run ends 14 ns later, at 2.044 us, rounded so that its last printed time
point is not read as short of the split.

The table below compares the bench (`signoff sim signoff/epicycle.toml powerup --corner C
--at temp=T`, runs under build/vcocut) with the rehearsal at the same points. The machine
ran five to seven other simulations at the time, and the rehearsal about eight.

| point | run | fall time points | CPU s | npn_vce_max_v | npn_veb_max_v | osc_swing_vppd | tail_overshoot_pct |
|---|---|---|---|---|---|---|---|
| fast -40 C | pu-fast-m40-c | 5520 (7186) | 149 (245) | 1.25292 (1.25291) | 0.0770674 (0.0770642) | 0.96655 (0.96593) | 8.151e-5 (8.150e-5) |
| slow -40 C | pu-slow-m40-c | 5519 (7185) | 170 (249) | 1.24137 (1.24141) | 0.0360721 (0.0360721) | 0.70759 (0.70728) | 0.00291 (0.00318) |
| slow 125 C | pu-slow-125-c | 5511 (7177) | 136 (235) | 1.18792 (1.18790) | 0.0372794 (0.0372791) | 0.63033 (0.63021) | 0.01124 (0.01218) |
| tt 27 C | pu-tt-27-c | 5520 (7186) | 163 (213) | 1.20425 (1.20501) | 0.0506642 (0.0506646) | 0.79539 (0.79510) | 0.00068 (0.00075) |

bias_start_ns, osc_start_ns and off_current_ua are unchanged to the printed digit at the
four points. At tt 27 C the largest Vce fell by 0.76 mV, to its steady value in the
oscillation: the rise at the disable that set it before did not recur with the oscillator in
another phase at that instant. At slow -40 C the largest reverse Veb comes from the off
state, which is unchanged. The overshoot moved by up to 0.001 % at the slow corner, where
the oscillator's tail still creeps within the 0.1 % band and the final value is now the mean
over a window 14 ns later.

Copies of the fast -40 C fall deck run by ngspice alone took 5525 time points and 27 704
Newton iterations, against 7191 and 37 214 before, and 140 s of user time against 173 s
(the machine was the busier during the shorter run).

A first guess for the off state's operating point, the fall run's last node voltages as
`.nodeset`, cut that deck from 15.5 to 2.3 s at fast -40 C with the same supply current,
but at slow 125 C the operating point failed ("Transient op failed", trouble with
xbias.xq1a), with the thermal nodes left out as well. The bias block is still switching off
at the end of the fall run there, so the guess was dropped and the off state starts from
zero as before.
