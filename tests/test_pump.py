# ==============================================================================
# test_pump.py: pump benches' measurements on known waveforms
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402


# ---- settling time -----------------------------------------------------------

def test_settle_time_of_a_known_exponential():
    t = np.linspace(0, 2e-6, 20001)
    t0, tau = 100e-9, 50e-9
    v = np.where(t < t0, 0.35, 0.85 - 0.5 * np.exp(-(t - t0) / tau))
    # 0.5 exp(-x / tau) = 1 mV at x = tau ln 500
    assert measure.settle_time(t, v, t0, 1e-3, 200e-9) == pytest.approx(tau * np.log(500), rel=0.01)


def test_settle_time_falling_and_twice_as_slow():
    t = np.linspace(0, 4e-6, 40001)
    t0, tau = 100e-9, 100e-9
    v = np.where(t < t0, 0.85, 0.35 + 0.5 * np.exp(-(t - t0) / tau))
    assert measure.settle_time(t, v, t0, 1e-3, 200e-9) == pytest.approx(tau * np.log(500), rel=0.01)


def test_settle_time_refuses_a_record_still_moving_or_too_short():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, 0.3 + 0.5e6 * t, 0, 1e-3, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.ones_like(t), 0.95e-6, 1e-3, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([], [], 0, 1e-3, 100e-9)


# ---- DAC transfer ------------------------------------------------------------

def test_dac_error_of_a_known_transfer():
    codes = np.arange(64)
    volts = 0.30 + 0.01 * codes
    volts[40] += 2e-3
    err, dnl = measure.dac_error(codes, volts, 0.30, 0.01)
    assert err == pytest.approx(2e-3, abs=1e-12)
    assert dnl == pytest.approx(2e-3, abs=1e-12)
    # a DAC of half the step is far off at its top
    err, _ = measure.dac_error(codes, 0.30 + 0.005 * codes, 0.30, 0.01)
    assert err == pytest.approx(0.315, abs=1e-12)


def test_dac_error_is_independent_of_order_and_sign():
    codes = np.array([5, 0, 1, 2])
    low = np.array([0.35, 0.30, 0.309, 0.32])
    high = np.array([0.35, 0.30, 0.311, 0.32])
    assert measure.dac_error(codes, low, 0.3, 0.01)[0] == pytest.approx(1e-3)
    assert measure.dac_error(codes[::-1], high[::-1], 0.3, 0.01)[0] == pytest.approx(1e-3)


def test_dac_error_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.dac_error([3], [0.33], 0.3, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.dac_error([1, 1], [0.31, 0.31], 0.3, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.dac_error([0, 1], [0.3, float("nan")], 0.3, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.dac_error([0, 2], [0.3, 0.32], 0.3, 0.01)


# ---- tracking ----------------------------------------------------------------

def test_tracking_error_takes_the_worst_in_either_order():
    assert measure.tracking_error([74.0, 76.5, 75.0], 75.0) == pytest.approx(0.02)
    assert measure.tracking_error([76.5, 73.0, 75.0], 75.0) == pytest.approx(2 / 75)
    assert measure.tracking_error([150.0], 75.0) == pytest.approx(1.0)


def test_tracking_error_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.tracking_error([], 75.0)
    with pytest.raises(measure.MeasureError):
        measure.tracking_error([75.0, float("nan")], 75.0)
    with pytest.raises(measure.MeasureError):
        measure.tracking_error([75.0], 0.0)
