# The pair's Vce at the operating point came within 0.1 V of BVCEO at fast

**Failure.** With the pair's bases biased at vdd33 x 0.924 (about vdd33 - 0.25 V), the
largest Vce of the VCO's npn13G2 at the fast corner (ff, -40 C, 3.465 V) was 1.307 V in band 0
and 1.309 V in band 31, against the 1.4 V limit; the largest came at the operating point (t =
0), not in the oscillation (1.26 to 1.28 V there).

**Cause.** At -40 C Vbe is near 1 V, so the emitters sit about 1.25 V under the bases, and
the collectors are at vdd33 through the coil.

**Fix.** The divider now sets vbias at vdd33 x 0.955 (5.3 k over 111 k), about vdd33 - 0.2 V
with the base current: Vce 1.20 V at the operating point and 0.68 to 1.16 V in the oscillation
at fast band 0; the forward Vbc of the pair is at most 0.24 V.
