# Loop model: a loop driven off its window relocked below ground

**Failure.** In the logic bench's loss-of-lock case (eight bands of upset while locked) the
model relocked with vctrl at -0.61 V and the lock detector never saw the loss.

**Cause.** The pump's currents were measured over 0.3 to 0.9 V and held flat beyond, so the
model's pump pulled vctrl as hard below ground as inside the window, and the oscillator's
parabola was extrapolated there.

**Fix.** The model bench measures the pump from 0 to 1.1 V, where the currents fall toward
zero at the rails (at tt the down current is 110 uA at 0.1 V and 0 at 0 V). Reversed leakage
near a rail is taken as zero. The case now loses lock, restarts and relocks.
