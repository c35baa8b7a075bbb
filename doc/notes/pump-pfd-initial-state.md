# pump bench: the locks at 0.35 and 0.85 V lost lock in the first nanoseconds

Failure: in the first pump bench run at tt (signoff sim, pump, tt), the runs started at lock
at vctrl 0.35 and 0.85 V fell to 0.08 V and 0.29 V within 40 ns, and the run at 0.85 V then
had no divider edge in a reference period (the bench stopped with that error).

Cause: the operating point leaves each kit flip-flop of the PFD in whatever state its latch
settles to. The down flip-flop started set, so the first reference edge only reset the PFD
and from then on it read the divider as leading by 6 ns instead of lagging by 2 ns: the pump
drove the oscillator the wrong way until a cycle slip.

Fix: the lock decks hold the PFD's reset node at 0 V during the operating point
(`.ic v(xpfd.rstb)=0`), so both flip-flops start cleared; the run at 0.6 V, which had started
right by chance, gave the same spur (-60.15 dBc) with and without it.
