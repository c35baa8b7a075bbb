# Run B: starting the whole transistor loop in lock

Run B (`benches/loop_b.py`, bench loop_b) runs the whole transistor deck, `spice/pll.sp`, for
ten reference cycles from the state that the corner's calibration predicts. It takes nothing
from run A. This note records how that state is set.

## 1. The predicted lock state

The following table lists the parts of the start and how run B sets each.

| part | how run B sets it |
|---|---|
| band, pump code, vforce code | the bench's own counts at the corner (band search at 0.6 V, counts at 0.35, 0.6 and 0.85 V in the chosen band), held on the pins from the start |
| filter voltages | vctrl, vc2 and vc3 at the predicted lock voltage at the operating point; the force path holds vctrl and vc2 at the vforce DAC's level until five reference periods and 1.5 ns before the first measured cycle |
| MASH state | replayed from reset to a fixed count: the first count from 1000 whose ten cycles, from every divider edge 4 to 12, span at least 1.1 ns (1035 for word 3172232) |
| phase | the reference leads each divider edge by the offset predicted from the pump's up, down and bleed currents at the lock voltage and the PFD's pulse widths at the corner, plus the residue the MASH commands at that edge |
| M[5:0] | through the kit flip-flop's clock-to-output and output resistance at the corner, and 8 fF of wire |

## 2. MASH state

The d_cosim top `benches/cosim/loop_b_mash.sv` holds the MASH and the modulus encoder. At
time 0 it clocks them from an internal clock of 10 fs half period: two edges with reset low,
then `mash_cycles` edges, all inside the first 25 ps. Its output stays at N_int until the
replay ends, because every change of a d_cosim output cuts the SPICE time step. ngspice 45's
d_cosim advances Icarus to each accepted SPICE time and runs every Verilog event on the way,
so the replay costs no time step. fdiv then takes over the clock the first time it is low,
so its level at the hand-over makes no edge. M is then the modulus the logic holds after
its count of edges, and each fdiv edge of run B continues the sequence. Before each divider edge
the bench reads M from the deck and compares it with `model/mash.py` from `mash_cycles` on,
and fails on any difference. The first divider edge of run B is edge `mash_cycles + 1`.

## 3. Reference and PFD

In both passes the divider's first edges come before any reference edge. Without a reset, the
PFD's down flip-flop is then set and stays set, and the PFD pairs each divider edge with the
next reference edge: the divider leading by about 6 ns, not the reference by 2 ns (the pump
bench met the same state from its operating point, doc/notes/pump-pfd-initial-state.md). The
PFD's `rst` is therefore held high with the force path, and the bleed is steered into the
pump's dummy node, as the start-up sequencer holds them. In pass 2 the force path and `rst` are
released, and the bleed is steered back to vctrl, on the reference's falling edge 5.5
reference periods before the first measured edge. That falling edge lies between the
divider edge the reference leads and the next reference edge, so the first pair after the
release is that reference edge and the divider edge after it. The periodic reference starts
one period before the release. The bench checks on pass 1's edges that the divider edge before
the release comes before it, that from the release on reference and divider edges
alternate, and that the first divider edge after the release lies at least 0.8 ns behind
its reference edge (loop-runb-release-margin.md). It checks the alternation again on pass
2's edges and fails if that first divider edge lies less than 0.7 ns behind. The reference
sits behind the 50 Ohm with 100 ps edges.

## 4. Phase

Edge n of the divider loads m[n], and the cycle from edge n to edge n + 1 counts m[n - 1].
With the loop locked, the divider-minus-reference time at edge n is the predicted offset plus
Tvco x (S[n] - mean S), where S[n] sums m - N_int - x over the moduli counted up to edge n and
the mean is the MASH's own over the cycles before the fixed count. The ten measured cycles
start at the first divider edge around whose release (5.5 reference periods before it) the
reference and the divider alternate with the release's margin.

The first measured cycle is compared with that target after the run: its error includes the
effect of the PFD pulsing in pass 2 and not in pass 1. In pass 1 the PFD is held cleared and
the force buffer holds vctrl at vforce; in pass 2 the PFD pulses normally from the release on.

## 5. Figures

| figure | definition |
|---|---|
| count_errors | output cycles of the ten whose VCO cycle count, from the oscillator's own zero crossings, differs from the modulus the MASH commanded for that cycle |
| correction_ratio | least-squares fit of each cycle's net charge to slope x divider-minus-reference time + offset + drift x cycle index; the slope over (code + 1) x iref / 4 |
| power_mw | vdd33, vdd33d, vdd and vddd averaged over the ten cycles; the logic runs in d_cosim and draws nothing here |
| npn_vce_max_v, npn_veb_max_v | largest Vce and reverse Veb of every npn13G2 over the whole of pass 2 |
| first_cycle_error_ns | the first cycle's divider-minus-reference time against its target (limit 0.2 ns) |
| span_ns | spread of the ten cycles' divider-minus-reference times (at least 1 ns) |
| release_margin_ns | pass 2's first divider edge after the release less the reference edge that opens its cycle, negative when the divider edge comes before any reference edge after the release (at least 0.7 ns) |

A cycle's net charge is taken between samples 0.3 ns before consecutive reference edges:
the whole vctrl and vc2 node capacitances times the change of vctrl and vc2, plus the charge
through R3 (integrated from vctrl - vc3), which carries whatever the last node holds: C3, the
oscillator's input and the wire load. The node capacitances are measured at the corner and
the lock voltage by one .ac run with the pump and filter in place and the force path off
(loop-runb-correction-capacitance.md), R3 by a DC run of its resistor, and iref as the bias block's iref_cp current into the pump's
reference at the operating point of a short DC deck. A constant charge a cycle (the bleed,
the switches' injection) does not move the slope.
