# =============================================================================
# test_prescaler.py: prescaler model, its measurements and the read check
# =============================================================================

import math

import numpy as np
import pytest

from benches import measure
from benches import prescaler as bench
from model.prescaler import Prescaler, PrescalerError

PERIOD = 1.28e-9
STEP   = 2e-12


# -----------------------------------------------------------------------------
# Synthetic records
# -----------------------------------------------------------------------------

def record(states, delays, edges=24, vdd=1.2, rise=30e-12):
    """Clock and outputs of a counter showing states[k % len] after edge k (edge k at
    (k + 1) PERIOD), bit b moving delays[b] after its edge, with ramps of `rise`."""
    t = np.arange(0, (edges + 1.5) * PERIOD, STEP)
    phase = (t / PERIOD) % 1.0
    clock = vdd * np.clip((phase - 0.0) / (rise / PERIOD), 0, 1) * (phase < 0.5)
    clock = np.where((phase >= 0.5) & (phase < 0.5 + rise / PERIOD),
                     vdd * (1 - (phase - 0.5) / (rise / PERIOD)), clock)
    outputs = []
    for bit, delay in enumerate(delays):
        v = np.zeros_like(t)
        # start at the state before edge 0, then ramp at each edge that moves the bit
        level = (states[-1] >> bit) & 1
        v[:] = vdd * level
        for k in range(edges + 1):
            new = (states[k % len(states)] >> bit) & 1
            if new != level:
                start = (k + 1) * PERIOD + rise / 2 + delay - rise / 2
                ramp = np.clip((t - start) / rise, 0, 1)
                v = np.where(t >= start, vdd * (level + (new - level) * ramp), v)
                level = new
        outputs.append(v)
    return t, clock, outputs


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def test_code_follows_each_bit_delay():
    ripple = Prescaler({"states": list(range(8)), "delays": [0.1, 0.3, 0.5]})
    # 3 -> 4 moves every bit: between the delays the code passes 2 and 0
    assert ripple.code_at(3.05, 0.0, 1.0) == 3
    assert ripple.code_at(3.2, 0.0, 1.0) == 2
    assert ripple.code_at(3.4, 0.0, 1.0) == 0
    assert ripple.code_at(3.6, 0.0, 1.0) == 4


def test_code_counts_no_edge_before_the_first():
    count = Prescaler({"states": [5, 6, 7], "delays": [0.0] * 3})
    assert count.code_at(-2.0, 0.0, 1.0) == 5
    assert count.code_at(0.5, 0.0, 1.0) == 6


@pytest.mark.parametrize("spec", [{"states": [], "delays": [0.1]}, {"states": [8], "delays": [0] * 3},
                                  {"states": [1], "delays": [-1e-9]}, {"delays": [0.1]},
                                  {"states": [0], "delays": [math.nan]}])
def test_unusable_descriptions_are_refused(spec):
    with pytest.raises(PrescalerError):
        Prescaler(spec)


# -----------------------------------------------------------------------------
# Measurement of the netlist's record
# -----------------------------------------------------------------------------

def test_states_and_delays_of_an_up_count():
    t, clock, outputs = record([0, 1, 2, 3], [0.2e-9, 0.45e-9])
    states, delays, latest = measure.count_states(t, clock, outputs, 0.6, 4)
    assert sorted(states) == [0, 1, 2, 3]
    assert [(states[(k + 1) % 4] - states[k]) % 4 for k in range(4)] == [1, 1, 1, 1]
    assert delays == pytest.approx([0.2e-9, 0.45e-9], abs=5e-12)
    assert latest == pytest.approx([0.2e-9, 0.45e-9], abs=5e-12)


def test_a_down_count_reads_downwards():
    t, clock, outputs = record([3, 2, 1, 0], [0.2e-9, 0.45e-9])
    states, _, _ = measure.count_states(t, clock, outputs, 0.6, 4)
    assert [(states[(k + 1) % 4] - states[k]) % 4 for k in range(4)] == [3, 3, 3, 3]


def test_latest_delay_is_the_largest():
    # bit 1 late on one of its two changes a period: the mean lies below the latest
    t, clock, outputs = record([0, 1, 2, 3], [0.2e-9, 0.3e-9])
    late = record([0, 1, 2, 3], [0.2e-9, 0.6e-9])[2][1]
    bit1 = np.where(((t / (4 * PERIOD)) % 1.0) < 0.6, outputs[1], late)
    _, delays, latest = measure.count_states(t, clock, [outputs[0], bit1], 0.6, 4)
    assert latest[1] == pytest.approx(0.6e-9, abs=5e-12)
    assert 0.3e-9 < delays[1] < 0.6e-9


def test_an_output_mid_swing_at_its_read_fails():
    t, clock, outputs = record([0, 1, 2, 3], [0.2e-9, 1.26e-9])
    with pytest.raises(measure.MeasureError):
        measure.count_states(t, clock, outputs, 0.6, 4)


def test_a_still_output_fails():
    t, clock, outputs = record([0, 1, 2, 3], [0.2e-9, 0.4e-9])
    with pytest.raises(measure.MeasureError):
        measure.count_states(t, clock, [outputs[0], np.full_like(t, 1.2)], 0.6, 4)


def test_a_truncated_record_fails():
    t, clock, outputs = record([0, 1, 2, 3], [0.2e-9, 0.4e-9])
    keep = t < 8 * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.count_states(t[keep], clock[keep], [v[keep] for v in outputs], 0.6, 4)


def test_codes_that_never_repeat_fail():
    t, clock, outputs = record(list(range(16)), [0.1e-9, 0.2e-9, 0.3e-9, 0.4e-9], edges=20)
    with pytest.raises(measure.MeasureError):
        measure.count_states(t, clock, outputs, 0.6, 2)


# -----------------------------------------------------------------------------
# Running count against the clock's edges
# -----------------------------------------------------------------------------

def test_exact_steps_give_no_error():
    edges = np.cumsum([0] + [6, 7, 6, 6, 7, 6, 6, 7] * 10)
    steps = np.concatenate(([9, 9], np.diff(edges)))[:len(edges)]   # lag 1: two steps late
    assert measure.running_count_errors(steps, edges, 1) == 0


def test_a_lost_count_is_an_error_from_then_on():
    edges = np.cumsum([0] + [6] * 40)
    steps = np.concatenate(([0, 0], np.diff(edges)))[:len(edges)]
    steps[20] -= 2
    assert measure.running_count_errors(steps, edges, 1) == len(edges) - 20


def test_a_sample_one_count_late_is_no_error():
    edges = np.cumsum([0] + [6] * 40)
    steps = np.concatenate(([0, 0], np.diff(edges)))[:len(edges)]
    steps[20] -= 1
    steps[21] += 1
    assert measure.running_count_errors(steps, edges, 1) == 0


def test_the_wrong_lag_is_seen():
    edges = np.cumsum([0] + [6, 7] * 20)
    steps = np.concatenate(([0, 0], np.diff(edges)))[:len(edges)]
    assert measure.running_count_errors(steps, edges, 0) > 0


def test_unequal_lengths_fail():
    with pytest.raises(measure.MeasureError):
        measure.running_count_errors([6] * 10, [6] * 9, 1)


# -----------------------------------------------------------------------------
# Samples of the check
# -----------------------------------------------------------------------------

def test_samples_of_a_settled_up_count_are_the_edges():
    codes, edges = bench.samples({"states": list(range(16)), "delays": [0.0] * 4}, 6.25 + 1 / 997, 0.37, 200)
    assert codes == [e % 16 for e in edges]
    assert np.diff(edges).min() == 6 and np.diff(edges).max() == 7



def test_rates_span_the_oscillator():
    low, middle, high = bench.rates(125e6)
    assert low == pytest.approx(2.65e9 / 4 / 125e6, abs=2e-3)
    assert middle == pytest.approx(6.25, abs=2e-3)
    assert high == pytest.approx(3.6e9 / 4 / 125e6, abs=2e-3)
    assert all(abs(r * 4 - round(r * 4)) > 1e-4 for r in (low, middle, high))
