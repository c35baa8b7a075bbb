# pump: the charge the release puts into the filter

**Design.** At the release force_en falls and bleed_en rises on one edge. The bleed, a
quarter of the pump current, is never switched off. While forcing it runs into dum, and the
release only moves it onto vctrl, so nbl stays near vctrl's level throughout (design review
U1). The force switches open together from their own drivers
(pump-release-switch-drivers.md), with the PMOS ones 1.6 times the NMOS width so that their
charges cancel about evenly over the window (pump-release-switch-balance.md), and the force
buffer's output is then held at vforce by a transmission gate
(pump-release-output-drift.md).

**Measurement.** The pumpstep bench puts the pump, the bias block and the loop filter at
vforce 0.35, 0.6 and 0.85 V side by side in one deck, with C3's 1 pF varactor load, code 14
and the PFD held cleared (up and dn low, upb and dnb high). force_en and bleed_en come from
kit inverters on one 50 ps edge. The deck runs at -40, 27 and 125 C. Ammeters between the
pump and the filter at vctrl and vc2 give the current into the filter. Once released, the
pump draws the bleed and its leakages from the filter for good, which in lock the up pulses
return. A source beside each pump returns that settled draw, taken from an operating point
of the same pump with vctrl and vc2 held at the level, force off and bleed on, and scaled by
v(bleed_en) / vdd so that it follows the real edge. The filter therefore stays at the level,
and nothing is fitted to the transient itself, so a slow tail shows in full. The charge is
the integral of the filter's current from the edge at the inverters' inputs to 0.5 us after
force_en falls through mid-supply at the port, and the late part is the integral from 20 ns
after that fall to the same end. Each row takes the largest magnitude of the nine cases.
The PFD's rst has no path into the pump while its outputs are held, so the deck leaves it
out.

**Results.** The table gives the largest magnitude of the nine cases at each corner, with the
case, for the pump before design review U1 (bleed switched off while forcing, force_enb from
an inv_1), after the bleed was steered into dum (force_enb from an inv_4, PMOS switches twice
the NMOS width) and as it is now. The first two were read by the bench's release decks on
copies of those pumps (runs build/pump/proto/b2-head-slow and b1-lead-CORNER). The last are
the bench's own runs (build/pump/pumpstep-CORNER, signoff sim, pumpstep).

| pump | corner | charge | at | late charge | at |
|---|---|---|---|---|---|
| bleed switched off | slow | -2.340 pC | 0.85 V, 125 C | -0.300 pC | 0.6 V, 125 C |
| bleed steered | tt | +0.123 pC | 0.85 V, 125 C | +0.127 pC | 0.85 V, 125 C |
| bleed steered | slow | +0.279 pC | 0.85 V, 125 C | +0.313 pC | 0.85 V, 125 C |
| bleed steered | fast | -0.141 pC | 0.35 V, 125 C | +0.028 pC | 0.85 V, 27 C |
| now | tt | -0.110 pC | 0.35 V, 125 C | +0.009 pC | 0.6 V, 125 C |
| now | slow | -0.077 pC | 0.35 V, 125 C | +0.021 pC | 0.85 V, 125 C |
| now | fast | -0.142 pC | 0.35 V, 125 C | -0.010 pC | 0.6 V, -40 C |

The bounds are 0.3 pC in all and 0.05 pC late. With the bleed switched off, every late
figure at slow lay between -0.095 and -0.300 pC. Today's charge arrives within nanoseconds:
by 2 ns after force_en's fall, the cases above 0.05 pC had reached -0.10 to -0.18 pC, and up
to 0.09 pC of it flowed back before the late window. On the pump steered but not yet
mended, force_en fell through mid-supply 0.9 to 2.1 ns after its edge, and reading from that
crossing instead of the edge missed 0.20 to 0.31 pC (runs build/pump/proto/r1-lead-tt and
r1-lead-slow against b1-lead-tt and b1-lead-slow).

The bleed itself moves as intended. In a probe of the pump as it is now at slow, 125 C, nbl
left a 10 mV band around its level on dum only for 0.4 ns during the edge, at 0.6 and 0.85 V,
and nbd moved by less than 1 mV (run build/pump/proto/pr4-final-slow). In the pumpstep
bench's step deck, with vctrl held, the current the third pump draws after the release comes
within 1 % of its final value by 8.8, 19.1 and 12.5 ns at tt, slow and fast (it took 61.4,
82.5 and 62.9 ns before, runs build/pump/base-pumpstep-CORNER), and lies at most 0.14 %
above it afterwards.

**Bench.** The release decks first failed at tt, 125 C, on a copy with the PMOS switches at
1.5 times the NMOS width, where the transient's operating point ended in "timestep too
small" (run build/pump/proto/r4-v3-tt). Node sets on vctrl, vc2, vc3 and fo at the level
cured it. About half of each deck's Newton iterations go to that operating point. The
pumpstep bench now costs 130.1, 119.3 and 126.6 CPU-seconds at tt, slow and fast, against
75.6, 74.9 and 75.8 before the release decks (cpu_seconds.txt of the runs above). A larger
step limit, KLU, the Gear method and reltol 3e-3 were tried on copies and saved nothing, and
reltol 3e-3 moved one case by 0.018 pC (build/pump/proto/r6-v4-tt-m3, r7-klu, r7-klu3,
r7-r3, and the decks ru_*.sp in r5-v4-tt/release_27).

The charge does not hang on the simulator's tolerances. At fast, 125 C, a copy with reltol
1e-4 and chgtol 1e-16 read -0.1397, -0.0134 and -0.0103 pC at 0.35, 0.6 and 0.85 V against
the bench's -0.1415, -0.0158 and -0.0100 pC, and one with the Gear method stayed within
0.001 pC of the bench (runs build/pump/proto/a1-fast-ref, a2-fast-tight and a3-fast-gear).
