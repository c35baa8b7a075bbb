# The oscillator bench found no operating point with cell 1 in it

**Failure.** The oscillator bench loads the VCO with cell 1 of the divider (cml23) and the
buffer. With cell 1 in the deck, ngspice's operating point failed ("The temperature limiting
function received NaN", then gmin stepping, source stepping and the transient operating
point all failed, "Transient op failed, timestep too small"). `.option rshunt=1e10` and then
`1e8` got tt at 27 C through, but the buffer bench at tt, 125 C failed again; so did cml23
alone with its clock held at DC (balanced or 100 mV apart), and so did the deck with cell 1's
reference current at zero. Without cell 1, every operating point converged (tt, slow and fast,
all 32 band codes). Ramping the transient operating point (`optran 0 0 1 10p 20n 5n`) failed
too.

**Cause.** Not found inside cml23 (another block's file): the operating point of a deck that
holds a powered cml23 with the kit's self-heating npn13G2 does not converge on this ngspice.
The divider bench avoids it by starting from zero (`uic`) with ramped supplies. The VCO cannot
start from zero cheaply: its bias filters settle in tens of ns, which each band's transient
would have to repeat.

**Fix.** `benches/vco.py` (and `benches/buffer.py`, which uses its deck) power cell 1 up inside
the transient: its supply, reference current and held inputs ramp from 0 V over 0.5 ns, and two
switches connect its clock inputs to the VCO's outputs at 0.6 ns. At the operating point cell 1
is unpowered and disconnected, and the VCO and buffer converge as before. Cell 1 settles within
the first levels of the sweep (0.2 to 0.325 V, outside the window); forward Vbc of the devices
the outputs drive is read from 4 ns on. Measured: every band at tt, slow and fast converged.
The lead and the divider's author should know that a DC operating point with cml23 fails.
