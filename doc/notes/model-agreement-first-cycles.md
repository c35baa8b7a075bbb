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

**Still to do.** The dummy node's settling as a state of the model, measured at the corner
from the gain deck, then run A compared again.
