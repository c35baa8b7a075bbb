# ==============================================================================
# test_pump.py: pump benches' measurements on known waveforms
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches import pump  # noqa: E402
from benches import spur  # noqa: E402
from benches import spicerun as sr  # noqa: E402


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


# ---- reference spur bench ----------------------------------------------------

def test_worst_spur_takes_the_largest_in_either_order():
    spurs = [-61.2, -48.7, -55.0]
    assert pump.worst_spur(spurs) == pytest.approx(-48.7)
    assert pump.worst_spur(spurs[::-1]) == pytest.approx(-48.7)
    assert pump.worst_spur(iter([-48.7, -61.2])) == pytest.approx(-48.7)


def test_worst_spur_refuses_nothing_or_nan():
    with pytest.raises(sr.BenchError):
        pump.worst_spur([])
    with pytest.raises(sr.BenchError):
        pump.worst_spur([-60.0, float("nan")])


def test_local_gain_is_the_slope_of_the_counted_parabola():
    # f = 3.09 GHz + 100 MHz/V (v - 0.6) - 15 MHz/V2 (v - 0.6)^2
    coeffs = np.polyfit([0.35, 0.6, 0.85], [3.09e9 - 25e6 - 0.9375e6, 3.09e9, 3.09e9 + 25e6 - 0.9375e6], 2)
    assert spur.local_gain(coeffs, 0.35) == pytest.approx(107.5e6, rel=1e-6)
    assert spur.local_gain(coeffs, 0.6) == pytest.approx(100e6, rel=1e-6)
    assert spur.local_gain(coeffs, 0.85) == pytest.approx(92.5e6, rel=1e-6)
    with pytest.raises(sr.BenchError):
        spur.local_gain(-coeffs, 0.6)


def test_preset_step_reads_the_charge_rate_as_an_offset_error():
    icp = 190e-6
    # the filter gains Icp x 0.15 ns a period: the offset is 0.15 ns long, so the preset moves back
    rate = icp * 0.15e-9 / spur.TREF
    assert spur.preset_step(2.0e-9, rate, icp) == pytest.approx(1.85e-9, abs=1e-15)
    assert spur.preset_step(2.0e-9, -rate, icp) == pytest.approx(2.15e-9, abs=1e-15)
    assert spur.preset_step(2.0e-9, 0.0, icp) == pytest.approx(2.0e-9, abs=1e-15)
    with pytest.raises(sr.BenchError):
        spur.preset_step(2.0e-9, float("nan"), icp)


def test_balanced_preset_is_the_zero_of_the_charge_rate():
    icp = 190e-6

    def rate(preset):
        # the loop takes back part of a preset step: 0.6 Icp / Tref, balance at 2.2 ns
        return 0.6 * icp / spur.TREF * (preset - 2.2e-9)

    for presets in ([2.0e-9, 2.1e-9], [2.1e-9, 2.0e-9], [2.3e-9, 2.25e-9]):
        found = spur.balanced_preset(presets, [rate(p) for p in presets], icp)
        assert found == pytest.approx(2.2e-9, abs=1e-15)


def test_balanced_preset_refuses_a_slope_of_the_wrong_sign_or_size():
    icp = 190e-6
    slope = icp / spur.TREF
    with pytest.raises(sr.BenchError):
        spur.balanced_preset([2.0e-9, 2.1e-9], [0.0, -slope * 0.1e-9], icp)
    with pytest.raises(sr.BenchError):
        spur.balanced_preset([2.0e-9, 2.1e-9], [0.0, 5 * slope * 0.1e-9], icp)
    with pytest.raises(sr.BenchError):
        spur.balanced_preset([2.0e-9, 2.0e-9], [0.0, 1e-6], icp)
    with pytest.raises(sr.BenchError):
        spur.balanced_preset([2.0e-9, 2.1e-9], [0.0, float("nan")], icp)


def test_drift_check_fails_over_1_mv_in_any_lock():
    spur.check_drift({0.6: 0.4e-3, 0.35: 0.99e-3, 0.85: 0.1e-3})
    with pytest.raises(sr.BenchError, match="0.35"):
        spur.check_drift({0.6: 0.4e-3, 0.35: 1.2e-3, 0.85: 0.1e-3})
    with pytest.raises(sr.BenchError, match="0.85"):
        spur.check_drift({0.85: 2.5e-3, 0.6: 0.4e-3})
    with pytest.raises(sr.BenchError):
        spur.check_drift({0.6: float("nan")})
