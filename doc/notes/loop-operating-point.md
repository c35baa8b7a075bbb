# The whole loop had no operating point

**Failure.** The first decks of the whole transistor loop stopped before the transient began:
"Transient op failed, timestep too small", after gmin and source stepping had failed. Three
separate causes were found by taking blocks out one at a time on the loop deck at tt:

1. the divider's CML latches and TSPC cells, powered from the start, left the operating
   point without a solution (the divider bench already powers its cells up over 0.5 ns);
2. an `.ic` on the filter's nodes (vctrl, vc2, vc3), to start the loop at its lock voltage,
   made the operating point fail even with the divider unpowered;
3. a behavioural oscillator built as an analog phase integrator had no finite operating
   point (its integrating capacitor had only a 1e15 Ohm leak), which set its phase node
   to 1e22.

**Fix.**
1. `spice/pll.sp` gives the divider supply pins of its own, vdd33d and vddd. On the chip these
   are the same rails as vdd33 and vdd, and keep the divider's switching currents off the
   oscillator's and the pump's. Whole-loop decks raise them from 0 over 0.5 ns.
2. The filter is preset through the force path: the bias block's vforce DAC and the pump's
   force buffer hold vctrl and vc2 at the DAC's level, which the operating point solves, so
   no `.ic` and no switch sits on the filter.
3. Run A's oscillator is an XSPICE d_osc, an event source whose phase starts at 0 and needs no
   operating point.
