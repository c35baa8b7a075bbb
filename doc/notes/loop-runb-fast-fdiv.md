# Run B at the fast corner: cell 1 never swallows, fdiv stays low

**Failure.** With its operating point found (loop-runb-operating-point.md), run B at the fast
corner (ff, 1.26 V, 3.465 V, -40 C) stops in pass 1 with "0 divider edges by 20 ns". The start
was run A's end state of run lead-fast: band 11, pump code 14, vforce code 31, vctrl
0.617 V, offset 2.179 ns (run runb-f6). The oscillator ran at 3.146 GHz with 0.85 V peak to
peak differential from 4 ns on, and fdiv fell from its operating-point level at 1 ns and never
rose again. A first run with the filter at 0.61 V behaved the same way, and a 32 ns rerun of
its deck with the divider's nodes saved (run runb-f3) gives the reading below.

**Cause, as far as read.** Cells 2 to 4 and the level shifter run: o1 and o2 toggle at the
oscillator's half and quarter rate, ck4 follows o2, and mo4, mo3 and mi2 (cell 2's mod-in)
pulse once every 6.36 ns, which is 20 oscillator periods. Cell 2's mod-out mo2 pulses each
time, but only for 0.28 ns (at slow 0.64 ns, one period of o1), and cell 1's mod-out fd never
crosses zero (its peak is -11 mV in the first cycle and -215 mV in the cycle at 24 ns), so
cell 1 never swallows a cycle and fdiv gets no edge.

Cell 2's mod latch is open while o1 is low and takes AND(mi2, o2). In the cycle at 24 ns,
mi2 rises 0.59 ns after an o2 rising edge and falls at 25.142 ns, 95 ps before o2's next high
phase ends and 51 ps before the o1 rising edge that closes the latch, so the latch closes on
a low input and mo2 is cut short. At slow mi2 rises 0.13 ns before o2 and covers its whole
high phase. The path from o2 through the level shifter's ck channel, cell 3 and the level
shifter's mod channel to mi2 is fastest at this corner, so the race is lost there. Run runb-f3
started the cells' tail references from 0.82 V (1.15 V at 6 ns and still rising), and
run runb-f6, which solves them at the operating point (1.19 V), fails in the same way.

The divider bench counts every modulus at fast with a tank source of 150 mV a side and ideal
50 uA tails. In the loop the oscillator drives cell 1 with about 0.21 V a side and the tails
come from the bias block, at -40 C. Not traced further: the cells and the level shifter are
other blocks' files, and their owners should run the divider at fast with the oscillator's
own amplitude and the bias block's tails.

**Margins.** Cell 2 takes mi2 at the rising edge of o1 that ends an o2 high phase. mi2, one
o2 period wide, must rise after one such edge and fall after the next. The margins below were
read from the divider bench's own decks at 3.5 GHz (runs sm40_old and fm40_old, the bench's
deck with o1, o2 and mi2 written out) and from run B's pass 1 at 3.15 GHz (runs runb-f3 and
sx_old). The first margin is the smaller of mi2's rise after the earlier edge and its fall
after the capturing edge; the second is the capturing edge after mi2's rise.

| point | input | early side | late side |
|---|---|---|---|
| ff, -40 C, divider bench | 3.5 GHz, 0.26 V peak | 20 ps | 1060 ps |
| ss, -40 C, divider bench | 3.5 GHz, 0.26 V peak | 352 ps | 583 ps |
| ff, -40 C, run B | 3.15 GHz, 0.42 V peak | -51 ps | |
| ss, 125 C, run B | 3.15 GHz | 377 ps | 803 ps |

The path from o2 through the level shifter's clock channel, cell 3 and the mod channel is
CMOS for most of its length, so its delay falls by about 0.45 ns from ss to ff, and the pulse
sits at the early end of the window at ff. In the loop the oscillator's larger swing and the
bias block's tails move it the last 70 ps.

**Tried.** A delay stage in the level shifter's clock channel (an rppd and cap_cmim RC behind a
strong inverter, then two inverters, so cell 3 keeps its clock edge) moved mi2 by 0.21 ns at
ff, -40 C and 0.27 ns at ss, 125 C in run B's pass 1, and run B's divider then gave its edges
at ff (run fx4). The divider bench then failed every modulus at ss, -40 C (run lead-div-sm40):
there the stage's inverters, driven by the RC's slow edge at 1.14 V and -40 C, delayed ck4 by
about 0.5 ns more, and mi2 left the window at its late side. The stage was taken out again.
Two RC stages (0.31 ns at ff) and weaker inverters (0.51 ns at ff, clock lost at ss) were
worse.

**Fix.** Cell 3's clock is now o2 retimed by a CML latch on cell 2's clock, in the level
shifter, which moves cell 3 one oscillator period later at every corner
(divider-mod-window.md); the divider bench prints the window's margins, held by project
rows. Run B at fast, from the same start as run runb-f6 on the new level shifter (run fr1):
0 count errors, correction ratio 0.898, npn_vce 1.275 V, npn_veb 0 V, 1014 s of CPU.
