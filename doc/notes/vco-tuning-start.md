# The tuning sweep read band 0 before the oscillator had started

**Failure.** The first `make tuning` run stopped at band 0: at vctrl 0.25 V it found only two
rising crossings between 4.1 and 5 ns. The sweep gave the oscillator 5 ns from its kick to the
end of the first level, and stepped vctrl by 25 mV every 1.5 ns after that.

**Cause.** From the operating point the oscillator needs several nanoseconds to grow, longer
at the low end of the window where the varactors load the tank most. Levels of 1.5 ns are also
too short for the varactor gates, which settle through their 10 kOhm feeds with about 3.5 ns
(vco-sweep-lag.md), so every later level would have read a lagging frequency.

**Fix.** The sweep now starts with 12 ns at the first level and holds each level 6 ns, read
over its last 2 ns, and runs four bands at once, each in its own folder. The sweep has not
been rerun since the change.
