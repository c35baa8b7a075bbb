# Run B: no operating point at fast with the wire load on the PFD's rst

**Failure.** With the estimated 5 fF wire load on the PFD's `rst` (design review U7), run B's
pass 1 at fast (ff, 1.26 V, 3.465 V, -40 C) stopped with "Transient op failed, timestep too
small". Newton's first iterations gave NaN ("The temperature limiting function received NaN"),
and dynamic gmin, true gmin and source stepping all failed (run build/runb/fast-repro). The
same code at tt, load included, found its operating point only by source stepping after both
gmin steppings had failed, and pass 1 cost 477 CPU-seconds, pass 2 1225 (run
build/runb/tt-base).

**Cause.** A capacitor is open at DC, so the load changed only the matrix's structure and the
order in which it is pivoted. The transient's operating point holds every node with `.ic`
except the divider's two tail references, the PFD's nodes and the devices' internal nodes
(loop-runb-operating-point.md), and the PFD's nodes start at 0 V, far from the cleared state
that `rst` holds. From there Newton went to NaN at tt and at fast, and the operating point
rested on the stepping methods, which converged or not with the pivot order. The divider's
CML latches are not involved, because their nodes are held by `.ic` at the divider's
power-up state. The table below gives 30 ps copies of the fast deck of pass 1, load included
(build/runb/opfast).

| start of the PFD's nodes | solver | operating point | CPU s |
|---|---|---|---|
| 0 V, as before | Sparse | NaN, every stepping failed (the bench's own run) | |
| 0 V, 1 TOhm from every node to ground | Sparse | NaN, then dynamic gmin stepping converged | 75.8 |
| 0 V | KLU | NaN, then gmin stepping (stopped by hand) | |
| `.ic` at the cleared state | Sparse | Newton alone | |
| `.nodeset` at the cleared state | Sparse | Newton alone | 11.7 |
| `.nodeset` at the cleared state | KLU | Newton alone | 5.9 |

**Fix.** `benches/loop_b.py` powers the PFD up from 0 V in a deck of its own at the corner,
with `rst` high, the reference low and its divider input at fdiv's level from the divider's
power-up deck, runs it 3 ns, and gives its nodes to the loop deck as `.nodeset`. The
operating point still solves the PFD, now from a state that the circuit reaches. The wire
load is back in `spice/pfd.sp`.

The following table gives run B with the load at the three corners, on the filter with C2 at
112 pF and the pump with the bleed steered into its dummy node while forcing.

| corner | pass 1 operating point | pass 1 CPU s | pass 2 CPU s | bench CPU s | run |
|---|---|---|---|---|---|
| tt | Newton alone | 118 | 708 | 955 | build/runb/tt-1 |
| fast | Newton alone | 166 | 933 | 1223 | build/runb/fast-2 |
| slow | dynamic gmin stepping | 211 | 775 | 1101 | build/runb/slow-2 |

**Slow corner.** At slow (125 C) Newton alone still fails with the node set, and dynamic gmin
stepping converges after logging NaN once. It does so with either solver and with or without
the load (42.8 s with KLU, 106.2 s with the load removed, build/runb/opslow), so it does not
stand on the pivot order. The failure is not in the PFD or the divider: with every circuit
node held, PFD and tail references included, and the divider left out, Newton alone still
fails at slow. With only the pump, filter and PFD left it converges, while leaving out
either the oscillator with the buffer or the bias block is not enough. Since every circuit
node was held, the blocks could not act on each other, so devices of the bias block and of
the oscillator or buffer each fail on their internal nodes at 125 C, where no node set
reaches. The devices were not traced further.
