# The oscillator bench read levels before they had settled

**Failure.** The first oscillator bench stepped vctrl by 25 mV every 1.45 ns. At tt, band 15,
it read f(0.35 V) = 3.09403 GHz and f(0.85 V) = 3.14255 GHz, a span of 48.5 MHz, against
3.09445 and 3.14599 GHz (51.5 MHz) for the same band held 6 ns a level. The one-transient
bench that replaced it (every band at 0.35 and 0.85 V) read band 16 at 0.85 V 8 MHz low and
band 15 at 0.35 V 7 MHz low with 4 ns a band: its span came out 41 MHz against about 50 MHz for
its neighbours (scratch run at tt 27 C before the wire loads, `levels.txt` and `cycles.txt`
of the run folder).

**Cause.** Each vctrl step couples charge through the varactors into their gates, which settle
through their 10 kOhm bias resistors into the ladder taps. The first ladder's taps were soft
(25 uA down 7 to 60 kOhm), so the charge of successive steps piled up. A band step that
switches units out settles in 3 to 4 ns, longer when several bits move together (the step
from band 15 to 16 dips to 2.88 GHz for 2 ns while the switches pass through their lossy
region); a step that only switches units in settles within 1.5 ns
(vco-bank-settling.md). After the 0.5 V vctrl step, the frequency comes within 3 MHz in 4 ns
and then creeps by 0.3 MHz/ns, 0.15 MHz/ns 15 ns after the step.

**Fix.** The ladder carries 250 uA (taps under 1.5 kOhm), so the gates settle with their own
3.5 ns. The bench gives each level the time its step needs, read over the level's last 1.2 ns:
2.5 ns after a step that only switches units in, 3 ns plus 1 ns for each bit that moves after
any other, and 15 ns after each of the two vctrl steps. It starts band 0 at 0.35 V from the
operating point and ends on it after a band step, and prints the difference of the two reads
as settle_error_mhz. The cycle-by-cycle frequency of the whole run is written to `cycles.txt`
so a reviewer can check any level.
