# Buffer: duty error with mismatch came within reach of the limit

**Failure.** Without mismatch the buffer bench reads a duty error of 0.0003 to 0.0006 %,
which no design fault would move. With the kit's mismatch (20 samples at tt) it must stay
under 2 % in every sample. With one Nx=4 npn13G2 a side in the pair, the first three samples
read 0.27, 0.44 and 1.43 % at the buffer's output, against 0.08 to 0.23 % at its input
(`signoff sim signoff/epicycle.toml buffer --corner tt --samples 3 --at temp=27`).

**Cause.** The kit draws one area factor an instance (10 % sigma) whatever its Nx, so an
Nx=4 device carries the spread of a one-emitter device. The pair's offset moves each zero
crossing of the output by offset / (pi x input peak), in opposite directions on rising and
falling edges. The input is the oscillator's coupled output, about 0.36 V peak a side
(0.73 Vppd) at tt.

**Fix.** Each side of the pair is four Nx=1 instances on the same nodes, the same emitter
area as before, so the offset averages as a four-emitter device's does. The swing, power
and Vce did not move by more than 0.3 %. Run of the whole bench (`signoff sim
signoff/epicycle.toml buffer -j 2`), 20 samples at tt, 27 C:

| | buffer output | buffer input |
|---|---|---|
| duty error, smallest sample | 0.029 % | 0.004 % |
| duty error, largest sample | 0.654 % (sample 17) | 0.157 % |
| sigma over the samples | 0.166 % | 0.045 % |

Every sample printed a different figure. The largest, 0.654 %, leaves a factor of three to
the limit.

A 10 Ohm emitter ballast on each device was tried for the power-up bench's sake and taken
out again (powerup-bench-runtime.md). The figures above are without it.
