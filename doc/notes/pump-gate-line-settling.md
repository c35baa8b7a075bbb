# pump: the current took 0.3 to 1.1 us to settle after a code step

**Failure.** The pump was driven from the bias block with vctrl held at 0.6 V and its pulses
passed through sg13g2_buf_2 cells. After a code step from 14 to 16, its up charge per
reference cycle took 688 ns at tt, 1088 ns at slow and 504 ns at fast to stay within 1 % of
its final value. After force_en fell it took 408, 696 and 296 ns. These are fixture runs
(build/pumpfix/runs/b-CORNER-pstep and b-CORNER-pforce). The release sequence sets the code and
vforce 0.2 us before the release (Epicycle-Tx architecture, section "Blocks, ports and
budgets", Release), so the current must settle within 0.2 us.

**Cause.** A bit turned on connects its gate line, discharged to 0 V, to the reference line.
The charge sharing pulled the line from 0.49 to 0.19 V. The reference diode's 50 uA then had
to recharge 26 to 107 pF of gates, 70 % of which were the bleed DAC's 29 um units. Each
line's 2 um pass switch added about 50 ns more on the 20 pF of bit 4. At the release, the
force tail's gate coupled a 58 mV step onto the line through its own switch.

**Fix.** The diode's loop now closes through a replica follower onto a gate node of its own.
A follower four times that size, at the same current density (50 uA), drives the gate line.
The pass switches are sized at 2 um per unit, from 2 to 64 um. The bleed is copied from the
up source's diode (Icp / 16 into a 1:4 NMOS mirror) and no longer uses the 29 um units. A
25 uA follower was tried first and not kept, because the step 14 to 16 at slow then took
204 ns (fixture run c5-slow-pstep).

The table gives the settling time after each step from pulsed decks. A figure is the latest
of three settling times (up charge, down charge and bleed current, each per cycle), each
against the mean of the last 10 cycles of its hold. The "before" column comes from fixture
runs b-tt-pstep and b-tt-pforce with holds of 2 us, the fixture columns from g-CORNER-pstep
and g-CORNER-pforce with holds of 0.5 and 0.6 us. The pulsed bench columns come from the
pumpdc bench as it then was (runs build/pumprows/pumpdc-tt, pumpdc-slow and pumpdc-fast,
signoff sim, pumpdc), which held each state for 62 cycles and carried the two-stage force
buffer (pump-force-buffer.md).

| step | tt before | tt fixture | slow fixture | fast fixture | tt pulsed bench | slow pulsed bench | fast pulsed bench |
|---|---|---|---|---|---|---|---|
| code 14 to 16 (ns) | 688 | 88 | 128 | 72 | 88 | 120 | 72 |
| code 16 to 14 (ns) | 528 | 124 | 180 | 92 | 112 | 168 | 80 |
| force_en falls (ns) | 408 | 80 | 112 | 64 | 80 | 104 | 56 |

In the pulsed decks the down charge settles last. The up source reaches its new value
through the PMOS diode later than the down sink does, and that moves the dummy node by up to
27 mV for about 100 ns. At slow the down charge overshoots by about 1 % some 150 ns after the
step 16 to 14 and returns within 0.4 us. Against the last 10 of 40 or 50 cycles the pulsed
deck read 72 and 64 ns, and against the last 10 of 62, 75 or 99 cycles it read 168 ns (a
100-cycle copy, build/pumprows/t/long-slow). Holding 62 cycles cost about 140 CPU-seconds a
point for that deck alone.

The pumpstep bench reads the currents themselves. Three pumps, each on its own bias block,
have vctrl and vc2 held at 0.6 V by sources whose currents are read. Up is held on in the
first, down in the second and neither in the third. The bleed rises in all three at the
release, so the third pump's current is taken off the other two. Code, force_en and
bleed_en come through kit inverters. Each state is held for 0.8 us, and its final value is
the mean of the last 100 ns. A settling time runs from the event to the last exit from the
1 % band, interpolated between time points. The next table gives the latest of the three
currents after each event (runs build/pumpstep/pumpstep-tt, pumpstep-slow and
pumpstep-fast, signoff sim, pumpstep) beside the pulsed bench.

| step | tt static | slow static | fast static | tt pulsed bench | slow pulsed bench | fast pulsed bench |
|---|---|---|---|---|---|---|
| code 14 to 16 (ns) | 82.6 | 113.0 | 64.9 | 88 | 120 | 72 |
| code 16 to 14 (ns) | 38.2 | 52.1 | 41.1 | 112 | 168 | 80 |
| force_en falls (ns) | 77.0 | 99.7 | 46.6 | 80 | 104 | 56 |

The two methods read different things. The pulsed deck reads the charge of each 8 ns cycle,
so its times are whole cycles, rounded up by as much as 8 ns. That charge also holds what
the switches share with the dummy node at every edge, and the dummy node follows the trim
amplifier, which takes about 20 cycles to settle (pump-dummy-sustained-widening.md). The
static deck has no edges, so it reads the DACs, gate lines and mirrors alone. There the
bleed settles last after the release and the step 14 to 16 at every corner, through its
Icp / 16 copy and 1:4 mirror. After the step 16 to 14 the up current is last at tt and the
bleed at slow and fast. At slow the static down current stays within 0.14 % of its final
value from 100 ns after the step 16 to 14 to the end of the hold, so the late 1 % overshoot
of the pulsed down charge is not in the sink's current. Where it arises in the pulsed deck
was not traced. The row's figure is now the static one, and the pulsed deck is no longer run.

The static deck runs with Gear integration and a largest step of 3 ns. Copies at 1.5 ns
read the latest settling as 83.3 ns at tt, 113.4 ns at slow and 65.7 ns at fast
(build/pumpstep/t/half-CORNER), against 82.6, 113.0 and 64.9 ns from the bench. At tt a
10 ns step read 77.3 ns and a 1 ns step 83.4 ns (copies build/pumpstep/t/gear and h1).
