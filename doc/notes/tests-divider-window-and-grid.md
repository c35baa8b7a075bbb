# Unit tests: divider window and count checks that could not fail

**Failure.** Four measurements of the divider bench could be broken without a unit test
failing. The capture window's test used pulses exactly one closing period wide, so its two
hold terms (pulse fall after the closing edge, pulse rise after the edge before) were equal
and either could be dropped. The mod window on cell 2's clock and output had no test. The
count check's off-grid guard, which refuses a cycle more than a quarter input cycle from a
whole count, could be removed.

**Cause.** Each test's record was symmetric or absent, so the broken copy read the same
answer as the measurement.

**Fix.** New cases with known answers were added.

| case | record | answer |
|---|---|---|
| capture window, hold after the edge smaller | closing edges every 1.0, pulses 1.3 to 2.1 and 4.4 to 5.35 | setup 0.6, hold 0.1 |
| capture window, hold before the pulse smaller | pulses 1.15 to 2.5 and 4.25 to 5.45 | setup 0.75, hold 0.15 |
| mod window | cell 2's clock every 0.5 ns, its output falling 60 ps after every third clock rise, mod pulses 2.3 to 2.75 and 5.2 to 6.1 ns | setup 0.3 ns, hold 0.15 ns |
| mod window, garbled | a mod pulse across two closing edges, an output that never falls | MeasureError |
| count check, off grid | one fdiv edge 0.4 input cycles late, so cycles of 32.4 and 30.6 round to the right moduli | both cycles miscounted |

Each break below was applied to a copy of the bench code and the tests were run on it. The
second column lists the tests that failed. None of the breaks failed a test before the new
cases except those marked, which the old capture-window case also caught.

| break | failing tests |
|---|---|
| hold from the fall term only | hold before the pulse smaller |
| hold from the rise term only | hold after the edge smaller, mod window |
| largest hold over the pulses (marked) | all three capture-window cases, mod window |
| largest setup over the pulses (marked) | all three capture-window cases, mod window |
| larger of the two hold terms | both new capture-window cases, mod window |
| setup and the fall term swapped (marked) | all three capture-window cases, mod window |
| mod window closing on the first clock rise after the output fall | mod window, pulse across two edges |
| mod window on the output's rise | mod window, pulse across two edges |
| mod window on the clock's fall | mod window |
| mod pulse's rise and fall swapped | mod window |
| off-grid guard removed | count check, off grid |

The power-up bench's overshoot measurement got the same treatment. Its tests read 0 % for
a plain rise, 5.0 % for a known bump, the same from a negative supply current, 1.0 % with a
larger spike before the enable, and refuse a record still moving or too short. Taking the
peak over the whole record, the lowest value for the highest, the final value from the
whole record, dropping the magnitude or dropping the still-moving guard each failed at
least one of them.
