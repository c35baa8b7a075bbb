# test_vco.py: the oscillator bench's stimulus and level reading
# ==============================================================================

import numpy as np
import pytest

from benches import vco


def test_pwl_holds_each_value_until_the_next_start():
    text = vco.pwl([(0.0, 0.35), (5e-9, 0.85), (9e-9, 0.85), (12e-9, 0.35)], 1e-10)
    numbers = [float(x) for x in text[4:-1].split()]
    times, values = numbers[0::2], numbers[1::2]
    assert times == pytest.approx([0, 5e-9, 5.1e-9, 12e-9, 12.1e-9])
    assert values == pytest.approx([0.35, 0.35, 0.85, 0.85, 0.35])


def test_pwl_of_a_constant_is_one_point():
    assert vco.pwl([(0.0, 1.2), (3e-9, 1.2)], 5e-11) == "pwl(0 1.2)"


def test_level_time_follows_the_units_switched():
    assert vco.level_time(1, 0) == pytest.approx(2.5e-9)   # one unit in
    assert vco.level_time(0, 1) == pytest.approx(4e-9)     # one unit out
    assert vco.level_time(16, 15) == pytest.approx(8e-9)   # fifteen units out, sixteen in
    assert vco.level_time(15, 16) == pytest.approx(8e-9)   # sixteen out, fifteen in


def test_schedule_reads_every_band_at_both_ends():
    levels = vco.schedule()
    seen = {(band, v) for band, v, _, _ in levels}
    assert seen == {(band, v) for band in range(vco.BANDS) for v in (vco.V_LOW, vco.V_HIGH)}
    assert levels[0][:2] == (0, vco.V_LOW) and levels[-1][:2] == (0, vco.V_LOW)
    for before, after in zip(levels, levels[1:]):
        assert after[2] == pytest.approx(before[3])
        assert before[0] == after[0] or before[1] == after[1]


def test_stimulus_bits_follow_the_band():
    vctrl, bits = vco.stimulus({"vdd": 1.2})
    assert vctrl.startswith("vc vctrls 0 pwl(0 0.35 ")
    assert bits[4].startswith("vb4 b4s 0 pwl(0 0 ")
    t_16 = next(t0 for band, _, t0, _ in vco.schedule() if band == 16)
    numbers = [float(x) for x in bits[4].split("pwl(")[1][:-1].split()]
    assert numbers[2] == pytest.approx(t_16) and numbers[5] == pytest.approx(1.2)


def chirp(table):
    """A tank voltage whose frequency is table[band, end] over each level of the schedule."""
    t = np.arange(0, vco.schedule()[-1][3], 2e-12)
    f = np.zeros_like(t)
    for band, v, t0, t1 in vco.schedule():
        f[(t >= t0) & (t < t1)] = table[band, 0 if v == vco.V_LOW else 1]
    phase = 2 * np.pi * np.cumsum(f) * 2e-12
    return t, np.sin(phase)


def test_level_table_reads_each_band_and_end():
    table = 3.0e9 + 20e6 * np.arange(vco.BANDS)[:, None] + np.array([[0.0, 50e6]])
    t, v = chirp(table)
    got, trace, first = vco.level_table(t, v)
    assert got == pytest.approx(table, rel=2e-4)
    assert first == pytest.approx(table[0, 0], rel=2e-4)
    assert len(trace) == len(vco.schedule())


def test_level_table_fails_on_a_stopped_tank():
    t = np.arange(0, vco.schedule()[-1][3], 2e-12)
    v = np.where(t < 30e-9, np.sin(2 * np.pi * 3e9 * t), 0.0)
    with pytest.raises(vco.spicerun.BenchError):
        vco.level_table(t, v)
