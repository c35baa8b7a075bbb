# The oscillator bench read the band spans 6 % short: the varactor bias lagged the staircase

**Failure.** The bench steps vctrl every 1.45 ns. At tt, band 15, the full sweep
(`signoff sim signoff/epicycle.toml vco --corner tt --at temp=27`, post-processed from its
raw files after the run stopped on a missing reader) read f(0.35 V) = 3.09403 GHz and
f(0.85 V) = 3.14255 GHz, a span of 48.5 MHz; the same band held 6 ns at each level (scratch
run) read 3.09445 and 3.14599 GHz, 51.5 MHz. The error grew along the sweep, from -0.4 MHz at
0.35 V to -3.4 MHz at 0.85 V.

**Cause.** Each vctrl step couples charge through the varactors into their gates; the gates
settle through their 10 kOhm bias resistors into the ladder taps, and the taps were soft (25 uA
down a ladder of 7 to 60 kOhm, with 0.6 pF at the top: tens of ns). The charge of successive
steps piled up on the taps, so the varactor bias trailed vctrl by more and more. In the loop,
where vctrl moves slowly, the same soft taps would give the tuning a slow second path (a
pole-zero pair near 4 MHz, a few % of Kvco).

**Fix.** The ladder carries 250 uA (resistors a tenth, reference diode ten times wider; the same
tap voltages within 7 mV), so each tap is under about 1.5 kOhm and the gates settle with their
own 3.5 ns. At tt, band 15, the 1.45 ns staircase then read 3.0942 / 3.1200 / 3.1461 GHz at
0.35 / 0.6 / 0.85 V, within 0.3 MHz of the 6 ns run above. Cost: 0.75 mW more in the VCO
(13.4 mW at tt).
