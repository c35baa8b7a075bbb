# Unit tests: comparisons that could not fail

**Failure.** A copy of the loop model's resistor noise with the temperature taken in Celsius
instead of kelvin passed its unit test, which expected 4 k T R2 at 300.15 K.

**Cause.** pytest.approx adds an absolute tolerance of 1e-12 to its relative one. Values in
V^2/Hz, farads and coulombs lie under it, so such a comparison passed whatever the value:
besides the new noise test, run B's charge drift (-12 fC a cycle) and C2's charge (15 fC), a
node capacitance of 0.93 pF, and the release charges of the pump bench's worst-case test in
both orders (0.03 to 0.22 pC), where a charge of the wrong sign would also have passed. Two
more were loose rather than blind: the bleed's charge over 400 ns (19 pC, 5 %) and the PFD's
down pulse width (150 ps, 0.7 %).

**Fix.** Those comparisons now state abs=0 beside their relative tolerance, and every one
still passes. A search of the tests for written values of 1e-12 and under compared without an
absolute tolerance finds none left; values computed in a test were not searched.
