# Prescaler: a down-count that rippled, read as a settled up-count

Block: `spice/prescaler.sp` and the logic's read of it, `rtl/prescaler_read.sv`.

**Failure.** No cold start locked once the logic was fed the count that the prescaler's
netlist makes. With the states and output delays of a 40-edge transient of the prescaler at
the corner, sampled at each reference edge, all 21 cold starts of the model bench at tt, slow
and fast ended forced, with oor_hi set and the loop never released, so lock_time, bandwidth
and phase margin got no value. The logic bench's 14 cases at tt gave 46 failed checks. The
project row prescaler_count, the read summed against the ck4 edges at every phase, gave 2994
of 3000 samples off by more than one count at each corner (runs of 6e48606).

**Cause.** Two faults. Each falling-edge stage was clocked from the previous stage's
third-stage node t, with q = NOT t, so a stage toggled when the previous q rose and q[2:0]
counted down (7 6 5 ... 0 after successive edges at every corner). The logic took
sample-to-sample differences modulo 8 as an up-count, about 1.75 counts a cycle for the true
6.25. The second fault is the ripple. The outputs changed 0.32, 0.51 and 0.66 ns after the
edge at tt, so a sample inside that time read a mixture, off by 2 or 4. At 6.25 counts a
cycle a modulo-8 step then wrapped and lost 8 counts. Every bench had fed pre_q from
floor(cycles / 4), an ideal up-count that changes at once, so none saw either fault.

**Fix.** The prescaler is a twisted ring of five rising-edge TSPC flip-flops on one buffered
clock. It counts modulo 10 and moves exactly one output an edge, so a sample on an edge reads
the count before it or after it, never a mixture. All five outputs change 0.27 to 0.28 ns
after the edge at tt, 0.39 to 0.40 at slow and 0.20 to 0.21 at fast (means, from the
prescaler deck at 781 MHz). Stage 2 computes t1 AND (t0 OR t2), so a state outside the ring, as at
power-up, joins it. Decks started from t = 01010, 10110 and 00100 entered the ring within
six edges at tt, slow and fast (scratch decks, not in a bench). The read decodes the ring to
0 to 9 and takes the step modulo 10. Over the oscillator's range that step is 4 to 8, well
inside the 0 to 9 that modulo 10 tells apart. A four-stage ring, modulo 8, would read a step
of 8 as 0.
The ring has 66 devices, against 37 for the ripple count, and its clock gate presents the
same NAND to ck4.

**Check.** The prescaler bench clocks the netlist at the ck4 rates of an oscillator at 2.65,
3.125 and 3.6 GHz and feeds each rate's own states and delays to the read. A copy with 65 fF
added on stage 2's data node counted every edge at 781 MHz but lost 3 counts in 39 edges at
875 MHz at slow (a review deck), and the bench read 997 errors on it at slow (a run outside
CI). prescaler_count reads
0 at tt, slow and fast and at the four crossings (doc/crossings.md).
