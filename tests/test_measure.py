# =============================================================================
# test_measure.py: measurements on synthetic waveforms, known answers
# =============================================================================

import numpy as np
import pytest

from benches import measure


def sine(f, t_end, steps_per_cycle=50, phase=0.3):
    t = np.arange(0, t_end, 1 / f / steps_per_cycle)
    return t, np.sin(2 * np.pi * f * t + phase)


def test_crossings_interpolate_a_sine():
    f = 3.125e9
    t, v = sine(f, 20 / f)
    edges = measure.crossings(t, v)
    ideal = (np.arange(1, len(edges) + 1) - 0.3 / (2 * np.pi)) / f
    assert np.max(np.abs(edges - ideal)) < 1e-3 / f


def test_frequency_of_a_sine():
    f = 3.14864e9
    t, v = sine(f, 200 / f)
    assert measure.frequency(t, v, 0, 200 / f) == pytest.approx(f, rel=1e-6)


def test_frequency_needs_edges():
    t, v = sine(1e9, 1.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0, 1.2e-9)


def test_cycles_between_is_fractional():
    edges = np.arange(0, 100) * 1.0
    assert measure.cycles_between(edges, 10.25, 20.75) == pytest.approx(10.5)


def test_cycles_between_refuses_a_window_outside_the_record():
    edges = np.arange(0, 10) * 1.0
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(edges, 5, 12)


@pytest.mark.parametrize("offset_ppm", [0.0, 0.8, 12.0, -40.0])
def test_freq_error_reads_a_known_offset(offset_ppm):
    fref, ratio = 125e6, 25 + 3172232 / 2**24
    fvco = ratio * fref * (1 + offset_ppm * 1e-6)
    ref = np.arange(0, 400) / fref + 0.37e-9
    vco = np.arange(0, int(400 * ratio) + 50) / fvco + 0.011e-9
    assert measure.freq_error_ppm(vco, ref, 250, ratio) == pytest.approx(abs(offset_ppm), abs=1e-6)


def test_freq_error_refuses_a_truncated_record():
    fref, ratio = 125e6, 25.0
    ref = np.arange(0, 200) / fref
    vco = np.arange(0, 200 * 25) / (ratio * fref)
    with pytest.raises(measure.MeasureError):
        measure.freq_error_ppm(vco, ref, 250, ratio)


def shaped_noise(order, n, seed=5):
    """White noise through (1 - z^-1)^order: its spectrum rises 20 x order dB/decade at low f."""
    white = np.random.default_rng(seed).standard_normal(n + order)
    return np.diff(white, order)


@pytest.mark.parametrize("order", [2, 3, 4])
def test_spectrum_slope_of_shaped_noise(order):
    seq = shaped_noise(order, 1 << 18)
    slope = measure.spectrum_slope(seq, 1 << 18, 0.002, 0.02)
    assert slope == pytest.approx(20 * order, abs=1.5)


def test_spectrum_slope_ignores_the_mean():
    seq = shaped_noise(4, 1 << 18) + 25.33
    assert measure.spectrum_slope(seq, 1 << 18, 0.002, 0.02) == pytest.approx(80, abs=1.5)


def test_spectrum_slope_refuses_a_truncated_record():
    with pytest.raises(measure.MeasureError):
        measure.spectrum_slope(shaped_noise(4, (1 << 18) - 1), 1 << 18, 0.002, 0.02)
    with pytest.raises(measure.MeasureError):
        measure.spectrum_slope([], 1 << 18, 0.002, 0.02)


def test_spectrum_slope_refuses_a_flat_record():
    with pytest.raises(measure.MeasureError):
        measure.spectrum_slope(np.full(1 << 12, 3.0), 1 << 12, 0.002, 0.02)


def test_sum_error_of_a_known_sequence():
    seq = np.tile([0, 1, 0, 1], 1 << 10)              # mean exactly 0.5
    assert measure.sum_error(seq, 1 << 12, 0.5) == 0
    assert measure.sum_error(seq + 0.001, 1 << 12, 0.5) == pytest.approx(4.096)
    assert measure.sum_error(seq, 1 << 12, 0.5 + 1 / (1 << 12)) == pytest.approx(1.0)


def test_sum_error_refuses_a_truncated_record():
    with pytest.raises(measure.MeasureError):
        measure.sum_error(np.ones(100), 101, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.sum_error([], 1, 1.0)


# ---- pump bench: tone amplitude, FM spur, current window ---------------------------------

def test_tone_amplitude_reads_a_known_ripple_on_a_drift():
    f = 125e6
    t = np.sort(np.random.default_rng(1).uniform(0, 60 / f, 20000))
    v = 0.6 + 2e-3 * np.sin(2 * np.pi * f * t + 0.7) + 0.5e-3 * np.sin(2 * np.pi * 3 * f * t) + 1e3 * t
    assert measure.tone_amplitude(t, v, f, 10 / f, 40) == pytest.approx(2e-3, rel=1e-3)


def test_tone_amplitude_refuses_a_truncated_record():
    f = 125e6
    t = np.linspace(0, 30 / f, 3000)
    v = np.sin(2 * np.pi * f * t)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(t, v, f, 10 / f, 40)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude([], [], f, 0, 1)


def test_tone_amplitude_needs_whole_periods():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(t, np.sin(t), 125e6, 0, 10.5)


def test_fm_spur_of_a_known_ripple():
    # 100 MHz/V x 2.5 mV at 125 MHz: beta = 2e-3, sideband 1e-3 = -60 dBc
    assert measure.fm_spur_dbc(100e6, 2.5e-3, 125e6) == pytest.approx(-60.0, abs=1e-9)


def test_fm_spur_refuses_no_ripple():
    with pytest.raises(measure.MeasureError):
        measure.fm_spur_dbc(100e6, 0.0, 125e6)
    with pytest.raises(measure.MeasureError):
        measure.fm_spur_dbc(100e6, float("nan"), 125e6)


def test_window_error_of_a_known_slope():
    v = np.linspace(0.25, 0.95, 15)
    i = 200e-6 * (1 + 0.1 * (v - 0.6))          # +-2.5 % at the window's ends
    assert measure.window_error(v, i, 0.35, 0.85, 0.6) == pytest.approx(0.025, rel=1e-6)


def test_window_error_refuses_a_short_sweep():
    v = np.linspace(0.4, 0.95, 12)
    with pytest.raises(measure.MeasureError):
        measure.window_error(v, np.ones_like(v), 0.35, 0.85, 0.6)


def band_grid(bands=4, f0=3.0e9, step=20e6, kvco=100e6, bow=0.0):
    v = np.round(np.arange(0.2, 1.0001, 0.025), 4)
    f = np.array([[f0 + k * step + kvco * (x - 0.6) + bow * (x - 0.6) ** 2 for x in v]
                  for k in range(bands)])
    return v, f


def test_band_table_of_a_known_table():
    v, f = band_grid()                               # span 50 MHz, step 20 MHz
    got = measure.band_table(v, f)
    assert got["overlap_min"] == pytest.approx(30 / 50)
    assert got["span_steps_min"] == pytest.approx(2.5)
    assert got["kvco_dev"] == pytest.approx(0.0, abs=1e-9)
    assert got["f_low"] == pytest.approx(3.0e9 - 25e6)
    assert got["f_high"] == pytest.approx(3.06e9 + 25e6)


def test_band_table_reads_a_bowed_kvco():
    v, f = band_grid(bow=200e6)                      # slope 100 + 400 (x - 0.6) MHz/V
    got = measure.band_table(v, f)
    # the steepest local slope, between 0.825 and 0.85 V, is 100 + 400 x 0.2375 MHz/V
    assert got["kvco_dev"] == pytest.approx(0.95, rel=1e-6)


def test_band_table_finds_the_narrow_pair():
    v, f = band_grid()
    f[2] = 3.05e9 + 60e6 * (v - 0.6)                 # band 2 narrower (30 MHz) and 10 MHz high
    got = measure.band_table(v, f)
    # bands 1 and 2: f1(0.85) = 3.045 GHz, f2(0.35) = 3.035 GHz, over the narrower span 30 MHz
    assert got["overlap_min"] == pytest.approx(1 / 3)


def test_band_table_refuses_a_truncated_table():
    v, f = band_grid()
    with pytest.raises(measure.MeasureError):
        measure.band_table(v, f[:, :20])
    with pytest.raises(measure.MeasureError):
        measure.band_table(v, f[:1])
    f[1, 5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.band_table(v, f)


def test_band_table_refuses_a_falling_code():
    v, f = band_grid()
    with pytest.raises(measure.MeasureError):
        measure.band_table(v, f[::-1])


def square(f, duty, t_end, steps_per_cycle=200):
    t = np.arange(0, t_end, 1 / f / steps_per_cycle)
    phase = (t * f) % 1.0
    # a trapezoid about zero, edges of a twentieth of a period each way, crossing zero at
    # phase 0 (rising) and phase = duty (falling)
    v = np.where(phase < duty, np.clip(np.minimum(phase, duty - phase) * 40, -1, 1),
                 -np.clip(np.minimum(phase - duty, 1 - phase) * 40, -1, 1))
    return t, v


@pytest.mark.parametrize("duty", [0.5, 0.47, 0.53])
def test_duty_error_of_a_known_duty(duty):
    f = 3.125e9
    t, v = square(f, duty, 40 / f)
    assert measure.duty_error_pct(t, v, 2 / f, 38 / f) == pytest.approx(abs(duty - 0.5) * 100, abs=0.02)


def test_duty_error_refuses_a_truncated_record():
    f = 3.125e9
    t, v = square(f, 0.5, 2 / f)
    with pytest.raises(measure.MeasureError):
        measure.duty_error_pct(t, v, 0, 2 / f)
    with pytest.raises(measure.MeasureError):
        measure.duty_error_pct(t[:0], v[:0], 0, 2 / f)


def test_swing_of_a_known_sine():
    f = 3.125e9
    t, v = sine(f, 30 / f, steps_per_cycle=200)
    assert measure.swing_pp(t, 0.35 * v + 3.1, 1 / f, 29 / f) == pytest.approx(0.7, rel=1e-3)


def test_swing_refuses_a_truncated_record():
    f = 3.125e9
    t, v = sine(f, 1.5 / f, steps_per_cycle=200)
    with pytest.raises(measure.MeasureError):
        measure.swing_pp(t, v, 0, 1.5 / f)
    with pytest.raises(measure.MeasureError):
        measure.swing_pp(t[:0], v[:0], 0, 1.5 / f)


# ---- divider measurements (benches/divider.py) ----

def test_cycle_counts_reads_known_moduli():
    t_in = 1 / 3.5e9
    moduli = np.array([17, 17, 33, 32, 31, 33, 17, 25, 24])
    in_edges = np.arange(0, moduli.sum() + 40) * t_in + 0.013e-9
    out_edges = (np.concatenate(([0], np.cumsum(moduli))) + 3) * t_in + 0.41e-9
    counts, distance = measure.cycle_counts(in_edges, out_edges)
    assert list(counts) == list(moduli)
    assert distance.max() < 1e-6


def test_cycle_counts_needs_two_output_edges():
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(100.0), [5.5])


def test_cycle_counts_refuses_output_edges_past_the_input_record():
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(20.0), [2.5, 10.5, 25.5])


def test_high_times_of_known_pulses():
    t = np.linspace(0, 100e-9, 100001)
    v = np.zeros_like(t)
    for start, width in [(10e-9, 1.2e-9), (40e-9, 2.5e-9), (70e-9, 0.31e-9)]:
        v[(t >= start) & (t < start + width)] = 1.2
    widths = measure.high_times(t, v, 0.6)
    assert widths == pytest.approx([1.2e-9, 2.5e-9, 0.31e-9], abs=2e-12)


def test_high_times_of_a_record_that_never_falls_raises():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t > 5e-9, 1.2, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.high_times(t, v, 0.6)


def test_edge_delays_known_and_missing():
    a = np.array([1.0, 5.0, 9.0])
    b = np.array([1.25, 5.1, 9.3])
    assert measure.edge_delays(a, b, 0.5) == pytest.approx([0.25, 0.1, 0.3])
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(a, b[:2], 0.5)          # the last edge has no answer
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(a, b, 0.2)              # an answer past the limit
    with pytest.raises(measure.MeasureError):
        measure.edge_delays([], b, 0.5)             # nothing to measure


def test_capture_window_known_margins():
    closes = np.arange(0.0, 10.0, 1.0)                 # closing edges every 1.0
    rises = np.array([1.3, 4.2])                       # each pulse 1.0 wide
    falls = rises + 1.0
    setup, hold = measure.capture_window(closes, rises, falls)
    assert setup == pytest.approx(0.7)                 # 2.0 - 1.3, the smaller
    assert hold == pytest.approx(0.2)                  # 4.2 - 4.0 before, 5.2 - 5.0 after


def test_capture_window_hold_after_the_edge_is_the_smaller():
    closes = np.arange(0.0, 10.0, 1.0)
    rises = np.array([1.3, 4.4])
    falls = np.array([2.1, 5.35])
    setup, hold = measure.capture_window(closes, rises, falls)
    assert setup == pytest.approx(0.6)                 # 5.0 - 4.4 against 2.0 - 1.3
    assert hold == pytest.approx(0.1)                  # 2.1 - 2.0, the fall after its edge


def test_capture_window_hold_before_the_pulse_is_the_smaller():
    closes = np.arange(0.0, 10.0, 1.0)
    rises = np.array([1.15, 4.25])
    falls = np.array([2.5, 5.45])
    setup, hold = measure.capture_window(closes, rises, falls)
    assert setup == pytest.approx(0.75)                # 5.0 - 4.25 against 2.0 - 1.15
    assert hold == pytest.approx(0.15)                 # 1.15 - 1.0, the rise after the edge before


def test_capture_window_refuses_a_pulse_between_edges():
    closes = np.arange(0.0, 10.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.capture_window(closes, [3.1], [3.9])   # no closing edge inside
    with pytest.raises(measure.MeasureError):
        measure.capture_window(closes, [3.1], [5.5])   # two closing edges inside
    with pytest.raises(measure.MeasureError):
        measure.capture_window(closes, [12.0], [13.0])  # after the last closing edge: none inside
