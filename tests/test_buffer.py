# ==============================================================================
# test_buffer.py: start time of the power-up bench
# ==============================================================================

import numpy as np
import pytest

from benches import measure


def growing_sine(t_on, t_full, t_end, f=1e9, steps=40):
    t = np.arange(0, t_end + 0.5 / f / steps, 1 / f / steps)
    envelope = np.clip((t - t_on) / (t_full - t_on), 0, 1)
    return t, envelope * np.sin(2 * np.pi * f * t)


def test_start_time_of_a_linear_envelope():
    t, v = growing_sine(10e-9, 110e-9, 150e-9)
    got = measure.start_time(t, v, 10e-9, 120e-9, 150e-9)
    assert got == pytest.approx(90e-9, abs=1e-9)


def test_start_time_follows_the_share():
    t, v = growing_sine(10e-9, 110e-9, 150e-9)
    assert measure.start_time(t, v, 10e-9, 120e-9, 150e-9, share=0.5) == pytest.approx(50e-9, abs=1e-9)


def test_start_time_ignores_what_comes_before_the_enable():
    t, v = growing_sine(40e-9, 140e-9, 180e-9)
    v = np.where(t < 20e-9, 5.0, v)
    assert measure.start_time(t, v, 40e-9, 150e-9, 180e-9) == pytest.approx(90e-9, abs=1e-9)


def test_start_time_of_a_current_step():
    t = np.linspace(0, 100e-9, 1001)
    i = np.where(t >= 30e-9, -50e-6, 0.0)
    assert measure.start_time(t, i, 10e-9, 80e-9, 100e-9) == pytest.approx(20e-9, abs=0.2e-9)


def test_start_time_refuses_a_truncated_record():
    t, v = growing_sine(10e-9, 110e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.start_time(t, v, 10e-9, 120e-9, 150e-9)


def test_start_time_refuses_a_dead_signal():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.start_time(t, np.zeros_like(t), 10e-9, 80e-9, 100e-9)


def test_start_time_refuses_a_missing_value():
    t, v = growing_sine(10e-9, 110e-9, 150e-9)
    v[-5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.start_time(t, v, 10e-9, 120e-9, 150e-9)
