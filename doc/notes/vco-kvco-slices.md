# Four varactor slices left the local Kvco 24 to 26 % off at the fast corner

**Failure.** With four slices a side (w=20u l=1u, gate taps 0.2 V apart, centred near vctrl
0.3, 0.5, 0.7 and 0.9 V), the local slope at tt, band 15 stayed within 17.5 % of the
0.35..0.85 V secant, but at the fast corner (-40 C) it was 23.8 % off in band 0 and 26.0 % off
in band 31 (scratch runs of `benches/vco.py`'s sweep, one band each). The plan (R8) wants
20 %. The first ladder (taps 1.56 to 1.92 V) had put the centres at 0.8 to 1.2 V: 47 MHz/V
secant and 147 % deviation.

**Cause.** Each slice's capacitance falls over about 0.3 V of vctrl; four of them 0.2 V apart
give a flat slope only from about 0.45 to 0.8 V, and the curve moves with temperature (the
diode that sets the taps tracks the varactors' threshold only in part).

**Fix.** Six slices a side (w=18u l=1u), taps 0.18 V apart, centres near 0.15 to 1.05 V, past
both ends of the window. Local slope deviation: 3.2 % at tt band 15, 5.4 % at fast band 0,
10.2 % at slow band 31 (same scratch runs, before the ladder was made stiff, see
vco-sweep-lag.md). The varactors' capacitance at vctrl stays under
about 1 pF (half the slices near their largest value at any vctrl, each in series with 0.3 pF).
