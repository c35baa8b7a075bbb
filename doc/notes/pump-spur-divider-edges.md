# pump: the spur bench's divider edges sat on the time-step grid

Failure: the reference-spur bench set its preset phase to 16 ps resolution, but its divider
edges moved in whole time steps. In a run at tt locked at 0.6 V (build/spur/tt), the
buffered divider output went from 0 to 0.84 V within one 100 ps step at every edge, a
preset moved by 16 ps moved the first measured offset by 84 ps, and at 0.35 V the measured
offset stayed at 1.700 ns within 1 ps for 22 periods while vc2 fell by 1.6 mV.

Cause: the divider was a behavioural source (a tanh of the integrated oscillator phase)
with no state, so nothing made the solver shorten its step at an edge, and the edge fell
wherever a 100 ps step ended. A 1 kOhm and 10 fF RC behind it did not shorten the step
either.

Fix: the oscillator and divider are one XSPICE d_osc at the divided frequency,
fref + Kvco (vc3 - centre) / N, into a dac_bridge with 30 ps edges. Its edges are events,
and the analog solver breaks its step at each of them. The measured offsets then move by a
few picoseconds from one period to the next, and `set xtrtol=7` keeps the solver's
truncation tolerance where it was without the XSPICE devices.
