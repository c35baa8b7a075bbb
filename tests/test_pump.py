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
from benches import pumpdc  # noqa: E402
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


# ---- forced level ------------------------------------------------------------

def level_rows():
    # (temp, level, vforce, vctrl): the worst, -3.1 mV, at 0.85 V and 125 C
    return [(-40.0, 0.35, 0.3490, 0.3502), (-40.0, 0.6, 0.5995, 0.5990), (-40.0, 0.85, 0.8480, 0.8483),
            (27.0, 0.35, 0.3500, 0.3521), (27.0, 0.6, 0.6001, 0.6004), (27.0, 0.85, 0.8489, 0.8495),
            (125.0, 0.35, 0.3506, 0.3530), (125.0, 0.6, 0.5997, 0.6004), (125.0, 0.85, 0.8483, 0.8452)]


def test_level_error_takes_the_largest_magnitude_in_either_order():
    for rows in (level_rows(), level_rows()[::-1]):
        err, level, temp = pumpdc.level_error(rows, 9)
        assert err == pytest.approx(3.1e-3, abs=1e-9)
        assert (level, temp) == (0.85, 125.0)
    # a positive error larger than every negative one wins
    rows = level_rows()
    rows[3] = (27.0, 0.35, 0.3500, 0.3545)
    assert pumpdc.level_error(rows, 9)[:3] == pytest.approx((4.5e-3, 0.35, 27.0), abs=1e-9)


def test_level_error_refuses_a_truncated_or_garbled_record():
    with pytest.raises(sr.BenchError):
        pumpdc.level_error(level_rows()[:8], 9)
    rows = level_rows()
    rows[8] = rows[7]
    with pytest.raises(sr.BenchError):
        pumpdc.level_error(rows, 9)
    rows = level_rows()
    rows[2] = (-40.0, 0.85, 0.8480, float("nan"))
    with pytest.raises(sr.BenchError):
        pumpdc.level_error(rows, 9)
    with pytest.raises(sr.BenchError):
        pumpdc.level_error([], 0)


def test_level_records_read_the_printed_lines_only():
    log = "Note: op\nlevel 27 0.35 0.349966 0.350387\nlevel 27 0.6\nlevel 125 0.85 0.84829 0.849318\n"
    assert pumpdc.level_records(log) == [(27.0, 0.35, 0.349966, 0.350387), (125.0, 0.85, 0.84829, 0.849318)]


# ---- pump current after a step -----------------------------------------------

def exponential(start, stop, before, final, share, tau):
    """A current at `before` until `start`, then final x (1 - share x exp(-x / tau)), on a
    grid that is fine after the step and coarse later, as ngspice's is."""
    steps = np.concatenate((np.arange(0, 20e-9, 0.1e-9), np.geomspace(20e-9, stop - start, 400)))
    t = np.unique(np.concatenate((np.linspace(0, start, 5), start + steps, [stop])))
    i = np.where(t <= start, before, final * (1 - share * np.exp(-(t - start) / tau)))
    return t, i


@pytest.mark.parametrize("before, share", [(160e-6, 0.2), (220e-6, -0.1), (-20e-6, 1.0)])
def test_current_settle_of_a_known_exponential(before, share):
    # share x exp(-x / tau) = 1 % at x = tau ln(100 share), rising or falling, and the
    # bleed's rise from nothing
    start, stop, tau = 20e-9, 820e-9, 40e-9
    t, i = exponential(start, stop, before, 200e-6, share, tau)
    expected = tau * np.log(100 * abs(share))
    assert pumpdc.current_settle(t, i, start, stop) == pytest.approx(expected, abs=0.3e-9)
    # the same on a current of the other sign, as the down and bleed currents are read
    assert pumpdc.current_settle(t, -i, start, stop) == pytest.approx(expected, abs=0.3e-9)


def test_current_settle_reads_a_late_overshoot():
    # settled at 40 ns, then 1.5 % over from 150 to 300 ns: the last exit counts
    start, stop = 20e-9, 820e-9
    t, i = exponential(start, stop, 160e-6, 200e-6, 0.2, 10e-9)
    bump = (t > start + 150e-9) & (t < start + 300e-9)
    i[bump] *= 1.015
    assert pumpdc.current_settle(t, i, start, stop) == pytest.approx(300e-9, abs=3e-9)


def test_current_settle_reads_each_hold_alone():
    # two events of one record, each read against the end of its own hold
    start, hold = 20e-9, 800e-9
    t1, i1 = exponential(start, start + hold, 0.0, 47e-6, 1.0, 30e-9)
    t2, i2 = exponential(start + hold, start + 2 * hold, 47e-6, 53e-6, 0.12, 45e-9)
    keep = t2 > t1[-1]
    t, i = np.concatenate((t1, t2[keep])), np.concatenate((i1, i2[keep]))
    assert pumpdc.current_settle(t, i, start, start + hold) == pytest.approx(30e-9 * np.log(100), abs=0.3e-9)
    assert pumpdc.current_settle(t, i, start + hold, start + 2 * hold) == pytest.approx(45e-9 * np.log(12),
                                                                                      abs=0.3e-9)


def test_step_currents_take_the_bleed_off_the_up_and_down_pumps(tmp_path):
    # i(vsa) = up - bleed, i(vsb) = -down - bleed, i(vsc) = -bleed, as wrdata writes them;
    # the repeated time point at the end is dropped
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 3e-9])
    up, down, bleed = 187e-6 + 1e-6 * t / 3e-9, 194e-6 * np.ones(5), 47e-6 * np.ones(5)
    columns = [t, up - bleed, t, -down - bleed, t, -bleed]
    np.savetxt(tmp_path / "step.txt", np.column_stack(columns))
    found = pumpdc.step_currents(tmp_path)
    assert len(found[0]) == 4
    for got, want in zip(found, (t, up, down, bleed)):
        assert 1e6 * got == pytest.approx(1e6 * want[:4], rel=1e-9)


def test_current_settle_refuses_a_truncated_moving_or_garbled_record():
    start, stop = 20e-9, 820e-9
    t, i = exponential(start, stop, 160e-6, 200e-6, 0.2, 40e-9)
    with pytest.raises(sr.BenchError):
        pumpdc.current_settle(t[: len(t) // 2], i[: len(t) // 2], start, stop)
    with pytest.raises(sr.BenchError):
        pumpdc.current_settle(t[10:], i[10:], start, stop)
    # still 1 % off at the end of the hold
    t, slow = exponential(start, stop, 160e-6, 200e-6, 0.2, 400e-9)
    with pytest.raises(sr.BenchError):
        pumpdc.current_settle(t, slow, start, stop)
    garbled = i.copy()
    garbled[len(i) // 3] = float("nan")
    with pytest.raises(sr.BenchError):
        pumpdc.current_settle(t, garbled, start, stop)
    with pytest.raises(sr.BenchError):
        pumpdc.current_settle(t[::-1], i[::-1], start, stop)
    with pytest.raises(sr.BenchError):
        pumpdc.current_settle(t, np.zeros_like(t), start, stop)


# ---- charge per pulse width --------------------------------------------------

def gain_runs(sustained, alternating, base=-1.3e-6):
    """Cycle means of the two gain runs for known gains against the design current."""
    cycles = pumpdc.LEAD_CYCLES + pumpdc.WIDE_CYCLES
    extra = pumpdc.WIDEN * pumpdc.ICP_DESIGN / pumpdc.TREF
    k = np.arange(cycles) - pumpdc.LEAD_CYCLES
    # the same in both runs and in each widened and narrowed pair of cycles
    common = base + 0.2e-6 * np.cos(0.7 * (k // 2))
    sign = np.where(k % 2 == 0, 1.0, -1.0)
    return (common + np.where(k >= 0, sustained * extra, 0.0),
            common + np.where(k >= 0, sign * alternating * extra, 0.0))


def test_pulse_gains_of_known_charges():
    sus, alt = gain_runs(0.87, 0.91)
    assert pumpdc.pulse_gains(sus, alt) == pytest.approx((0.87, 0.91), rel=1e-9)
    sus, alt = gain_runs(1.12, 1.05)
    assert pumpdc.pulse_gains(sus, alt) == pytest.approx((1.12, 1.05), rel=1e-9)


def test_pulse_gains_read_only_the_cycles_given():
    sus, alt = gain_runs(0.9, 0.9)
    # a disturbance outside cycles 25 to 50 of the widening changes nothing
    sus[pumpdc.LEAD_CYCLES + 10] += 5e-6
    alt[pumpdc.LEAD_CYCLES + 22] -= 5e-6
    assert pumpdc.pulse_gains(sus, alt) == pytest.approx((0.9, 0.9), rel=1e-9)
    sus[pumpdc.LEAD_CYCLES + 24] += 1e-6
    assert pumpdc.pulse_gains(sus, alt)[0] > 0.9


def test_pulse_gains_refuse_a_truncated_or_garbled_record():
    sus, alt = gain_runs(0.9, 0.9)
    with pytest.raises(sr.BenchError):
        pumpdc.pulse_gains(sus[:-1], alt)
    with pytest.raises(sr.BenchError):
        pumpdc.pulse_gains(sus, alt[:40])
    alt[pumpdc.LEAD_CYCLES + 30] = float("nan")
    with pytest.raises(sr.BenchError):
        pumpdc.pulse_gains(sus, alt)


DN_PULSE = (5.0e-9, 5.45e-9)


def pulsed_current(cycles, up, down, bleed):
    """Current into vctrl over `cycles` cycles from t = 0: up(k) during the up pulse, -down(k)
    during the down pulse and -bleed(k) throughout, each cycle k's value held over it. Each
    level is held to 1 fs before the next edge."""
    t, i = [], []
    edges = [0, pumpdc.UP_PULSE[0], pumpdc.UP_PULSE[1], DN_PULSE[0], DN_PULSE[1], pumpdc.TREF]
    for k in range(cycles):
        start = k * pumpdc.TREF
        levels = [0.0, up(k), 0.0, -down(k), 0.0]
        for (a, b), level in zip(zip(edges[:-1], edges[1:]), levels):
            t += [start + a, start + b - 1e-15]
            i += [level - bleed(k)] * 2
    t.append(cycles * pumpdc.TREF)
    i.append(i[-1])
    return np.array(t), np.array(i)


def test_cycle_means_of_a_known_current():
    t, i = pulsed_current(8, lambda k: 200e-6, lambda k: 100e-6, lambda k: 10e-6 * k)
    width_up = pumpdc.UP_PULSE[1] - pumpdc.UP_PULSE[0]
    width_dn = DN_PULSE[1] - DN_PULSE[0]
    expected = (200e-6 * width_up - 100e-6 * width_dn) / pumpdc.TREF - 10e-6 * np.arange(8)
    assert pumpdc.cycle_means(t, i, 8) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(sr.BenchError):
        pumpdc.cycle_means(t, i, 9)


def test_gain_agreement_in_either_direction():
    assert pumpdc.gain_agreement(0.95, 1.0) == pytest.approx(5.0)
    assert pumpdc.gain_agreement(1.05, 1.0) == pytest.approx(5.0)
    assert pumpdc.gain_agreement(0.873, 0.885) == pytest.approx(100 * 0.012 / 0.885)
    with pytest.raises(sr.BenchError):
        pumpdc.gain_agreement(0.9, 0.0)
    with pytest.raises(sr.BenchError):
        pumpdc.gain_agreement(float("nan"), 0.9)


# ---- charge at the release ---------------------------------------------------

T_EDGE, T_FALL = 20e-9, 21.5e-9


def release_current(pulses, stop=T_FALL + 0.6e-6):
    """A current of rectangular (start, end, amps) pulses, each edge 1 fs long, sampled at its
    edges and on a 5 ns grid, as ngspice's record of the filter's current would be. The edges
    add amps x 1 fs to each pulse, a millionth of the charges below."""
    edges = [t for start, end, _ in pulses for t in (start - 1e-15, start, end, end + 1e-15)]
    t = np.unique(np.concatenate((np.arange(0, stop, 5e-9), edges, [stop])))
    i = np.zeros_like(t)
    for start, end, amps in pulses:
        i[(t >= start) & (t <= end)] += amps
    return t, i


# early kick 1 to 3 ns after the fall, a tail from 50 to 150 ns, and charge outside the window
PULSES = [(5e-9, 8e-9, 3e-6), (T_FALL + 1e-9, T_FALL + 3e-9, -150e-6), (T_FALL + 50e-9, T_FALL + 150e-9, 0.2e-6),
          (T_FALL + 0.52e-6, T_FALL + 0.55e-6, 10e-6)]


def test_release_charge_of_a_known_record():
    t, i = release_current(PULSES)
    total, late = pumpdc.release_charge(t, i, T_EDGE, T_FALL)
    assert total == pytest.approx(-300e-15 + 20e-15, abs=1e-18)
    assert late == pytest.approx(20e-15, abs=1e-18)


def test_release_charge_scales_and_keeps_its_sign():
    t, i = release_current(PULSES)
    total, late = pumpdc.release_charge(t, 2 * i, T_EDGE, T_FALL)
    assert (total, late) == pytest.approx((-560e-15, 40e-15), abs=1e-18)
    total, late = pumpdc.release_charge(t, -i, T_EDGE, T_FALL)
    assert (total, late) == pytest.approx((280e-15, -20e-15), abs=1e-18)


def test_release_charge_splits_20_ns_after_force_en_falls():
    # 1 uA from 15 to 25 ns after the fall: half of it is late
    t, i = release_current([(T_FALL + 15e-9, T_FALL + 25e-9, 1e-6)])
    assert pumpdc.release_charge(t, i, T_EDGE, T_FALL) == pytest.approx((10e-15, 5e-15), abs=1e-21)
    # read from the edge at the drivers' inputs instead, 1.5 ns earlier, the split would move
    assert pumpdc.release_charge(t, i, T_EDGE, T_EDGE)[1] == pytest.approx(6.5e-15, abs=1e-21)
    # wholly before the split, and wholly after it
    t, i = release_current([(T_FALL + 18e-9, T_FALL + 19.9e-9, 1e-6), (T_FALL + 20.1e-9, T_FALL + 21e-9, -1e-6)])
    assert pumpdc.release_charge(t, i, T_EDGE, T_FALL) == pytest.approx((1e-15, -0.9e-15), abs=1e-21)


def test_release_charge_ends_half_a_microsecond_after_the_fall():
    t, i = release_current([(T_FALL + 0.45e-6, T_FALL + 0.55e-6, 1e-6)])
    assert pumpdc.release_charge(t, i, T_EDGE, T_FALL) == pytest.approx((50e-15, 50e-15), abs=1e-21)


def test_release_charge_refuses_a_truncated_or_garbled_record():
    t, i = release_current(PULSES)
    short = t < T_FALL + 0.4e-6
    with pytest.raises(sr.BenchError):
        pumpdc.release_charge(t[short], i[short], T_EDGE, T_FALL)
    with pytest.raises(sr.BenchError):
        pumpdc.release_charge(t[t > T_EDGE + 1e-9], i[t > T_EDGE + 1e-9], T_EDGE, T_FALL)
    with pytest.raises(sr.BenchError):
        pumpdc.release_charge(t, i, T_FALL + 1e-9, T_FALL)
    garbled = i.copy()
    garbled[len(i) // 2] = float("nan")
    with pytest.raises(sr.BenchError):
        pumpdc.release_charge(t, garbled, T_EDGE, T_FALL)
    with pytest.raises(sr.BenchError):
        pumpdc.release_charge(t[::-1], i[::-1], T_EDGE, T_FALL)
    with pytest.raises(sr.BenchError):
        pumpdc.release_charge(t, i[:-1], T_EDGE, T_FALL)


def release_cases(values):
    """(temp, level, charge, late charge) at every level and temperature, in that order."""
    points = [(temp, level) for temp in pumpdc.RELEASE_TEMPS for level in pumpdc.LEVELS]
    return [(temp, level, *value) for (temp, level), value in zip(points, values)]


def test_release_worst_takes_the_largest_magnitude_in_either_order():
    values = [(0.05e-12, 0.01e-12)] * 9
    values[2] = (-0.21e-12, 0.004e-12)      # 0.85 V, -40 C: largest charge, negative
    values[4] = (0.18e-12, -0.03e-12)       # 0.6 V, 27 C: largest late charge, negative
    values[7] = (0.2e-12, 0.02e-12)
    cases = release_cases(values)
    for order in (cases, cases[::-1]):
        total, late = pumpdc.release_worst(order, 9)
        assert total == pytest.approx((0.21e-12, -0.21e-12, 0.85, -40.0), rel=1e-9, abs=0)
        assert late == pytest.approx((0.03e-12, -0.03e-12, 0.6, 27.0), rel=1e-9, abs=0)
    # the positive one wins when it is larger
    values[7] = (0.22e-12, 0.02e-12)
    for order in (release_cases(values), release_cases(values)[::-1]):
        assert pumpdc.release_worst(order, 9)[0] == pytest.approx((0.22e-12, 0.22e-12, 0.6, 125.0), rel=1e-9, abs=0)


def test_release_worst_refuses_a_short_repeated_or_garbled_set():
    cases = release_cases([(0.1e-12, 0.01e-12)] * 9)
    with pytest.raises(sr.BenchError):
        pumpdc.release_worst(cases[:8], 9)
    with pytest.raises(sr.BenchError):
        pumpdc.release_worst(cases[:8] + [cases[0]], 9)
    with pytest.raises(sr.BenchError):
        pumpdc.release_worst(cases[:8] + [(125.0, 0.85, float("nan"), 0.0)], 9)
    with pytest.raises(sr.BenchError):
        pumpdc.release_worst([], 0)


def write_release(path, t, columns):
    np.savetxt(path / "release0.txt", np.column_stack([x for column in columns for x in (t, column)]))
    return path / "release0.txt"


def test_release_records_add_the_filter_currents_and_find_the_fall(tmp_path):
    t = np.linspace(0, 1e-6, 10001)
    columns = []
    for k in range(3):
        fe = np.interp(t, [0, 20e-9 + k * 1e-9, 20.2e-9 + k * 1e-9, 1e-6], [1.2, 1.2, 0, 0])
        columns += [1e-6 * (k + 1) * np.ones_like(t), -0.25e-6 * np.ones_like(t),
                    0.05e-6 * np.ones_like(t), 0.02e-6 * np.ones_like(t), fe]
    found = pumpdc.release_records(write_release(tmp_path, t, columns), 1.2)
    assert sorted(found) == sorted(pumpdc.LEVELS)
    for k, level in enumerate(pumpdc.LEVELS):
        t_read, i, fall = found[level]
        assert i == pytest.approx(1e-6 * (k + 1) - 0.25e-6 + 0.05e-6 + 0.02e-6)
        assert fall == pytest.approx(20.1e-9 + k * 1e-9, abs=1e-15)


def test_release_records_refuse_a_force_en_that_never_falls_or_falls_twice(tmp_path):
    t = np.linspace(0, 1e-6, 1001)
    high = 1.2 * np.ones_like(t)
    twice = np.interp(t, [0, 20e-9, 21e-9, 40e-9, 41e-9, 60e-9, 61e-9, 1e-6], [1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    for fe in (high, twice):
        path = write_release(tmp_path, t, ([np.zeros_like(t)] * 4 + [fe]) * 3)
        with pytest.raises(sr.BenchError):
            pumpdc.release_records(path, 1.2)
    path = write_release(tmp_path, t, [np.zeros_like(t)] * 14)
    with pytest.raises(sr.BenchError):
        pumpdc.release_records(path, 1.2)


def test_hold_records_read_the_printed_lines_only():
    log = ("Note: op\nhold -40 0.35 -4.5e-05 1.5e-10\nhold 27 0.6\n"
           "hold 125 0.85 -4.7e-05 2.4e-08\n")
    found = pumpdc.hold_records(log)
    assert sorted(found) == [(-40.0, 0.35), (125.0, 0.85)]
    assert found[-40.0, 0.35] == pytest.approx((4.5e-05, -1.5e-10))
    assert found[125.0, 0.85] == pytest.approx((4.7e-05, -2.4e-08))
