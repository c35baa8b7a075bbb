# pump: the charge per pulse width fell by 19 % when every pulse widened

**Failure.** At code 14 with vctrl held at 0.6 V, every up pulse was widened by 0.5 ns. Over
cycles 25 to 50 of the widening the pump gave 0.813 of the design current per unit of width.
It gave 0.991 when the widening alternated, as the MASH's does. At slow the two figures were
0.701 and 0.910 (fixture runs build/pumpfix/runs/b-tt-sus, b-tt-alt, b-slow-sus, b-slow-alt).
The loop's gain for its own dynamics was therefore well below the gain the calibration
assumes.

**Cause.** A sustained widening leaves Icp / 16 on the dummy node on average. The dummy
buffer's two one-stage amplifiers carry that current only at their 1 / gm, so dum settled
28 mV further below vctrl (48 mV in all). The charge shared by the switching nodes at every
edge followed it.

**Fix.** A slow complementary amplifier (2.5 uA tails) integrates dum - vctrl on 2.5 pF. It
trims a PMOS source of 25 uA into dum, which has a fixed 25 uA sink beside it. The NMOS pair's
second branch is mirrored into the output rather than tied to it, so the amplifier still
works with vctrl at 0.85 V. Tied directly, that pair was left in triode and dum sat 16 mV
low. The fast buffer is unchanged and only handles the ripple. A 1 pF integrator overshot
after a code step, so 2.5 pF was used.

The table gives both gains against the design current of 187.5 uA. A corner's own current is
0.89 of that at slow and 1.13 at fast, and the gains carry that ratio. The fixture runs hold
30 cycles before the widening at 100 ps steps (b-CORNER-sus and b-CORNER-alt before the fix,
c8-tt, g-slow and g-fast after it). The pumpstep bench holds one cycle before the widening,
with a 2 ns largest step and reltol 3e-3 (runs build/pumpstep/pumpstep-CORNER). Both runs of
a pair share the lead cycles, so the sustained gain, read as the difference of the two runs,
hardly depends on them. At tt, copies of the decks with 10 lead cycles read 0.99290 and
0.98901 (build/pumprows/t/gC and gC-alt). The pumpdc bench as it then was, with 4 lead
cycles and a 1 ns step (runs build/pumprows/pumpdc-CORNER), read 0.99303 and 0.98897.

| corner | sustained before | alternating before | sustained fixture | alternating fixture | sustained bench | alternating bench | agreement bench (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.813 | 0.991 | 0.993 | 0.989 | 0.992 | 0.988 | 0.43 |
| slow | 0.701 | 0.910 | 0.873 | 0.885 | 0.873 | 0.885 | 1.31 |
| fast | 0.949 | 1.114 | 1.123 | 1.114 | 1.123 | 1.115 | 0.76 |

The cheaper decks moved every gain by 0.1 % or less from the pumpdc bench's 4 lead cycles
and 1 ns step (0.99245 against 0.99303 at tt, 1.1148 against 1.1137 at fast), in 0.8 times
the Newton iterations. Input edges of 200 ps in place of 50 ps were tried as well and not
kept. Together with reltol 3e-3 they moved both gains at fast by 0.2 % (1.1244 and 1.1159,
a bench run whose folder was later reused), and at default reltol the alternating gain by
0.17 % (a copy at fast, build/pumpstep/t/fa).

In the fixture, dum settled 3.3 mV above vctrl at tt, 1.7 mV at slow and 4.2 mV at fast
during the sustained widening. At tt with vctrl at 0.35 and 0.85 V, the sustained and
alternating gains were 0.991 and 0.982, and 0.989 and 0.988 (fixture runs c8-v035-tt and
c8-v085-tt). Over cycles 7 to 50 of the widening, while the trim is still settling, the
sustained gain is 0.968 at tt and 0.833 at slow.
