# Run B at the slow corner: the divider gave no edge on fdiv

**Failure.** Run B at the slow corner (ss, 1.14 V, 3.135 V, 125 C, run loop-b-3s) stopped in pass 1 with
"0 divider edges by 12 ns". Its own start had chosen band 26, pump code 14 and vforce code 23
(0.53 V); the oscillator ran at 3.148 GHz from 6 ns on, 0.56 V peak to peak differential at
cell 1's input.

**Cause, as far as read.** A rerun of the same deck for 8 ns with every node saved shows the
divider's cells working: cell 1's and cell 2's outputs, cells 3 and 4 and cell 1's mod-out
(fdp, fdn, swinging 0.32 V) all toggle. The fdiv channel of the level shifter does not pass
the mod-out pulse: its pair's output (fdc) stays between 0.54 and 1.14 V, never low enough to
turn the following inverter, so fdr stays low and fdiv stays at 0 V. The blocks were those of
the working tree at the time of the run, with edits in progress in cml23, lvlshift and the
divider; the divider bench's committed figures show every modulus counted at slow. Not traced
further: the level shifter and the cells are other blocks' files, and their owners should run
the divider at slow with the oscillator's own amplitude.

**Fix.** None in run B, which must fail when the divider gives no edge.

**Later run.** On the blocks of the CI rehearsal of 2026-12-20, with that rehearsal's run A
end state (band 25, pump code 14, vforce code 39) and the operating point of
loop-runb-operating-point.md, fdiv toggles at slow: its first rising edges come at 6.9 ns and
13.6 ns. Run B then ran to its end at slow (run runb-s6) with count_errors 0,
correction_ratio 0.787, npn_vce_max_v 1.188 V and npn_veb_max_v 0 V. The level shifter's
failure above was not seen again on these blocks.
