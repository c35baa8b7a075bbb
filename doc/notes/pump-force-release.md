# pump: releasing the force path kicks vctrl by 29 mV

Failure: with presets through the force path, vctrl rose by about 29 mV within 20 ns of
force_en falling, in a deck of the bias, pump and filter at tt with the pump's currents
steered to the dummy (bleed off, vforce 0.6 V). The charge then spread into C2, which ended
1.5 mV above vforce.

Cause: cutting the buffer's 1 mA tail lifts its pair's common source tf by a few hundred
millivolts, and that step couples through the gate of xf2, whose gate is vctrl, onto C1
alone once the switches are open. About 0.25 pC moves in all.

Tried: the tail and mirror cut at once and the switches opened 6 ns later (an RC delay and a
NOR gate, with inv_8 and inv_16 drivers for the switch gates), so that the charge lands on
C1 and C2 together. The peak on vctrl fell to 15 mV but C2 still ended 1.8 mV high, because
the charge is the same. Eleven more devices for that did not pay in the loop's run time, so
the plain control was kept.

State: the kick stays. The 29 mV on C1 decays through R2 in about 30 ns and moves the
oscillator's phase by about 30 ps; C2's final 1.5 mV (150 kHz, 48 ppm at 100 MHz/V) is taken
up by the loop after release like any preset error.

That kick came from the one-stage buffer of the time. The release of the two-stage buffer
is bounded by the rows release_charge and release_charge_late, and it now puts at most
0.142 pC into the filter in all and 0.021 pC after the first 20 ns at tt, slow, fast and the
four crossings (pump-release-charge.md, doc/crossings.md).
