# Divider: cell 3's mod pulse at the edge of cell 2's read window

**Failure.** At the fast corner run B's divider gave no edge (loop-runb-fast-fdiv.md): cell
2's mod latch, open while its clock o1 is low, closes on the o1 rising edge that ends a high
phase of cell 2's output o2 and must find cell 3's mod pulse mi2 high there. The pulse fell
20 ps after that edge in the divider bench at ff, -40 C and 51 ps before it in the loop.

**Cause.** Cell 3 counted on o2 falling, through the level shifter's clock channel, cell 3
and the level shifter's mod channel, a path that is CMOS for most of its length. The pulse's
place in the window therefore moved by about 450 ps over the corners, in a window of one o2
period (1.14 ns at 3.5 GHz). Read in the divider bench's own decks at 3.5 GHz and the floor
amplitude (setup: closing edge after the pulse's rise; hold: the pulse's fall after the
closing edge, or its rise after the closing edge before it):

| point | setup | hold |
|---|---|---|
| ff, -40 C | 1069 ps | 20 ps |
| ss, -40 C | 583 ps | 352 ps |
| ss, 125 C | 597 ps | 427 ps |

A shift of the same size at every corner, about 300 ps, balances the worst two points.

**Tried** (each on the divider bench's decks at the three points above, the level shifter or
the hierarchy changed in a copy):
1. A CMOS RC stage in the clock channel (loop-runb-fast-fdiv.md): 0.21 ns at ff, 0.7 ns at
   ss, -40 C. Taken out.
2. The clock channel's divider left uncompensated (its 36 fF across the upper resistor
   removed, the lower one 45, 30, 10 or 0 fF): 145 to 272 ps more at ff, but more than twice
   that at ss, where the comparator's slow input adds delay of its own; every variant lost
   the pulse at ss, -40 C and at ss, 125 C.
3. Cell 3 clocked from cell 2's master latch (its outputs made ports). The master leads o2
   by half a clock period, but cell 3's two edges then come from different phases of o2 and
   the pulse's width changed with the cycle: ff read 581 / 503 ps, ss, 125 C 50 / 21 ps and
   ss, -40 C lost the pulse; the inverted master read 10 ps of setup at ff.

**Fix.** A CML latch in the level shifter, built as cml23's slave latch with clock followers
of its own, open while cell 2's clock is low, takes o2 and hands it to the clock channel.
Its output is o2 moved by half a clock period of cell 2, one oscillator period, on both
edges and in every cycle, since o2 only moves on a rising clock edge. Cell 3 counts one
oscillator period later at every corner:

| point | setup | hold |
|---|---|---|
| ff, -40 C | 832 ps | 255 ps |
| ss, -40 C | 436 ps | 604 ps |
| ss, 125 C | 262 ps | 672 ps |

The latch, its followers and its hv reference draw about 0.8 mA from vdd33. The mod channel
is untouched, so the cell's row lvlshift_mod_delay keeps its figures. The divider bench now
prints both margins, and the project rows divider_mod_setup and divider_mod_hold hold them
at 100 ps or more at every point, since counting moduli at one amplitude hid a 20 ps margin.
