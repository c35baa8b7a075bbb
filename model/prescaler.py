# =============================================================================
# prescaler.py: the count prescaler's outputs from its clock edges
# =============================================================================

import math


class PrescalerError(ValueError):
    """A description of the prescaler that cannot be used."""


class Prescaler:
    """The count prescaler as its netlist behaves: `states` is one period of the code it
    shows after successive rising edges of its clock, and output bit b changes `delays[b]`
    seconds after the edge that moves it."""

    def __init__(self, spec):
        try:
            self.states = [int(s) for s in spec["states"]]
            self.delays = [float(d) for d in spec["delays"]]
        except (KeyError, TypeError, ValueError) as error:
            raise PrescalerError(f"the prescaler needs states and delays: {error}") from None
        self.bits = len(self.delays)
        if not self.states or self.bits == 0:
            raise PrescalerError("the prescaler needs at least one state and one output")
        if any(not 0 <= s < 1 << self.bits for s in self.states):
            raise PrescalerError(f"a state lies outside {self.bits} bits")
        if any(not math.isfinite(d) or d < 0 for d in self.delays):
            raise PrescalerError("every output delay must be a finite time of at least 0")

    def code(self, edges):
        """The output code given, for each bit, the clock edges counted `delays[bit]` before
        the moment read."""
        if len(edges) != self.bits:
            raise PrescalerError(f"{len(edges)} edge counts for {self.bits} outputs")
        period = len(self.states)
        out = 0
        for bit, count in enumerate(edges):
            out |= ((self.states[int(count) % period] >> bit) & 1) << bit
        return out

    def code_at(self, t, first_edge, clock_period):
        """The code at time t for a clock whose rising edges fall at first_edge + k period,
        k >= 0, none counted before first_edge."""
        return self.code([max(0, math.floor((t - d - first_edge) / clock_period) + 1)
                          for d in self.delays])
