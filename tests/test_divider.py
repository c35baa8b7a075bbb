# ==============================================================================
# test_divider.py: measurements of the divider bench
# ==============================================================================

import numpy as np
import pytest

from benches import divider, measure


def ramp_record(clock_edges, q_edges, vdd=1.2, edge=40e-12):
    """A clock with rising edges at clock_edges and an output toggling at q_edges (mid-swing)."""
    t = np.arange(0, 12e-9, 1e-12)
    ck = np.zeros_like(t)
    for e in clock_edges:
        ck = np.where((t >= e) & (t < e + 1e-9), vdd, ck)
    q = np.zeros_like(t)
    level = 0.0
    for k, e in enumerate(q_edges):
        target = vdd if k % 2 == 0 else 0.0
        ramp = np.clip((t - (e - edge / 2)) / edge, 0, 1)
        q = np.where(t >= e - edge / 2, level + (target - level) * ramp, q)
        level = target
    return t, ck, q


def test_clock_to_output_known_delays():
    t, ck, q = ramp_record([1e-9, 4e-9, 7e-9], [1.2e-9, 4.3e-9])
    delay, edge = divider.clock_to_output(t, ck, q, 1.2)
    assert delay == pytest.approx(0.3e-9, abs=3e-12)      # the fall, the larger of the two
    assert edge == pytest.approx(32e-12, abs=3e-12)       # 10-90 % of a 40 ps ramp


def test_clock_to_output_larger_first():
    t, ck, q = ramp_record([1e-9, 4e-9, 7e-9], [1.35e-9, 4.1e-9])
    delay, _ = divider.clock_to_output(t, ck, q, 1.2)
    assert delay == pytest.approx(0.35e-9, abs=3e-12)


def test_clock_to_output_needs_both_edges():
    t, ck, q = ramp_record([1e-9, 4e-9], [1.2e-9])
    with pytest.raises(measure.MeasureError):
        divider.clock_to_output(t, ck, q, 1.2)


def test_clock_to_output_refuses_output_before_clock():
    t, ck, q = ramp_record([5e-9, 8e-9], [1.2e-9, 8.3e-9])
    with pytest.raises(measure.MeasureError):
        divider.clock_to_output(t, ck, q, 1.2)


def test_entry_codes_every_modulus_and_refuses_others():
    for m in range(17, 34):
        nint, code = divider.entry(m)
        y = code - 16 if code > 8 else code
        assert nint + y == m
    with pytest.raises(Exception):
        divider.entry(40)


def test_check_counts_and_flags_a_wrong_cycle():
    tin = 1 / 3.5e9
    moduli = [31, 32, 31, 33, 17]
    t = np.arange(0, 300e-9, tin / 20)
    vin = np.sin(2 * np.pi * 3.5e9 * t)
    counted = [24, 24, 24, 24] + moduli + [17, 17]
    starts = (np.concatenate(([0], np.cumsum(counted))) + 5) * tin
    fdiv = np.zeros_like(t)
    for s in starts:
        fdiv[(t >= s) & (t < s + 1e-9)] = 1.2
    run = np.where(t > starts[3] + 0.5e-9, 1.2, 0.0)   # rises after E_0, the fourth edge
    good, bad, _ = divider.check(t, vin, fdiv, run, 1.2, moduli)
    assert sum(bad.values()) == 0 and sum(good.values()) == len(moduli)
    good, bad, _ = divider.check(t, vin, fdiv, run, 1.2, [31, 32, 31, 32, 17])
    assert bad[32] == 1 and good[32] == 1


def test_check_of_a_divider_that_never_started():
    t = np.arange(0, 50e-9, 1e-11)
    good, bad, e0 = divider.check(t, np.sin(2e10 * t), np.zeros_like(t), np.zeros_like(t), 1.2, [17, 33])
    assert e0 is None and bad[17] == 1 and bad[33] == 1
