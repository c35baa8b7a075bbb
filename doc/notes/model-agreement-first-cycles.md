# Model agreement: the first 100 ns after the handover

**Failure.** step_error_pct read 21.6 % at tt against 20 % (loop_a, run build/lead/la_tt).
The model starts 23.4 ns after the release from run A's filter voltages, divider phase and
reference edges. Its four-cycle response runs up to 20 % larger than run A's over the first
100 ns, the two cross at about 150 ns, and they agree within a few percent from there to
3 us.

**Cause, in part.** The pump's charge per unit of pulse width depends on its recent pulses.
In pumpstep's gain deck at tt, with every pulse widened by 0.5 ns from one cycle on, the
sustained gain is about 0.92 in the first cycle, falls to 0.86 around the fifth and returns
to 0.99 after about 20 cycles, as the dummy node settles to the new average width. The model
uses the settled figure (gain_pulsed, 0.995 at tt), so it pumps more than run A while run A's
pulses widen after the release. The pump's current itself does not dip at the release (under
0.05 pC of shortfall after force_en falls in the same bench).

**Fix.** The model bench measures the dip from the same gain deck at the corner, as a depth
(the largest shortfall of a pair of cycles against the settled gain) and a time constant
(the shortfall's area over the depth): 0.128 and 101 ns at tt. The model takes the release as
the start of such a widening, so its pump gain after force_en falls is the settled gain times
1 - depth x exp(-t / tau). The model was then run again by hand on run A's saved records of
build/lead/la_tt with those figures, and step_error_pct read 7.8 % against 21.6 %. The unit
tests read a known dip from synthetic gain runs, fail a short, garbled or unsettled one, and
check the model's gain at the release and one time constant after it.

**Planted pump error (design review R11), a listed miss.** The model was run once more on
each corner's run A records of the rehearsal of 5794620 with its pump's up, down and bleed
currents scaled. The following table gives step_error_pct.

| corner | as measured | 30 % more current | 30 % less current |
|---|---|---|---|
| tt | 7.81 % | 19.07 % | 26.84 % |
| slow | 9.46 % | 19.89 % | 23.91 % |
| fast | 5.57 % | 25.13 % | 25.12 % |

A model with 30 % too much pump current passes the 20 % limit at tt and slow, by less than 1 %.
The plan's linear calculation gave 25 to 27 % for both signs. Why the measured model reads
less for the higher current was not traced.
