# =============================================================================
# test_loop.py: the loop bench's arithmetic and measurements
# =============================================================================

import numpy as np
import pytest

from benches import loopmeasure as lm
from benches.measure import MeasureError
from model import mash

FREF = 125e6
TREF = 1 / FREF
WORD = 3172232
NINT = 25
WINDOW = 250


# -----------------------------------------------------------------------------
# Synthetic loop: a MASH-modulated ideal oscillator
# -----------------------------------------------------------------------------

def locked_edges(word, offset_ppm=0.0, periods=700, bandwidth=1e6):
    """Reference edges, and edges of an oscillator at (N_int + word / 2^24) fref (1 + offset),
    its phase moved by the MASH's phase excess sum(M - r) as a third-order loop lowpass at
    `bandwidth` passes it on."""
    ratio = NINT + word / 2**24
    moduli = mash.m_sequence(word, NINT, periods)
    excess = np.concatenate(([0.0], np.cumsum(moduli - ratio)))
    pole = np.exp(-2 * np.pi * bandwidth * TREF)
    for _ in range(3):
        out = np.empty_like(excess)
        state = 0.0
        for k, value in enumerate(excess):
            state = pole * state + (1 - pole) * value
            out[k] = state
        excess = out
    ref = 3.3e-9 + np.arange(periods + 1) * TREF
    phase = ratio * (1 + offset_ppm * 1e-6) * np.arange(periods + 1) + excess + 0.37
    cycles = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    vco = np.interp(cycles, phase, ref)
    return ref, vco, ratio


@pytest.mark.parametrize("word", [0, WORD])
def test_exact_ratio_reads_near_zero(word):
    ref, vco, ratio = locked_edges(word)
    assert abs(lm.freq_error_ppm(vco, ref, 400 * TREF, WINDOW, ratio)) < 0.1


@pytest.mark.parametrize("offset", [2.0, -2.0])
def test_two_ppm_reads_two_with_its_sign(offset):
    ref, vco, ratio = locked_edges(WORD, offset)
    assert lm.freq_error_ppm(vco, ref, 400 * TREF, WINDOW, ratio) == pytest.approx(offset, abs=0.1)


def test_truncated_record_fails():
    ref, vco, ratio = locked_edges(WORD, periods=300)
    with pytest.raises(MeasureError):
        lm.freq_error_ppm(vco, ref, 100 * TREF, WINDOW, ratio)
    ref, vco, ratio = locked_edges(WORD)
    with pytest.raises(MeasureError):
        lm.freq_error_ppm(vco[vco < 600 * TREF], ref, 400 * TREF, WINDOW, ratio)


def test_gap_in_the_oscillator_record_fails():
    ref, vco, ratio = locked_edges(WORD)
    with pytest.raises(MeasureError):
        lm.freq_error_ppm(np.delete(vco, 12000), ref, 400 * TREF, WINDOW, ratio)


def test_swapped_edges_do_not_read_lock():
    ref, vco, ratio = locked_edges(WORD)
    assert abs(lm.freq_error_ppm(ref, vco, 400 * TREF, WINDOW, ratio)) > 1e5


def test_unsorted_edges_fail():
    ref, vco, ratio = locked_edges(WORD)
    with pytest.raises(MeasureError):
        lm.freq_error_ppm(vco[::-1], ref, 400 * TREF, WINDOW, ratio)


def test_phase_is_fractional():
    edges = np.arange(10) * 2.0
    assert lm.phase_at(edges, [3.0, 7.5]) == pytest.approx([1.5, 3.75])


# -----------------------------------------------------------------------------
# Divider-minus-reference offset
# -----------------------------------------------------------------------------

def test_offset_reads_the_reference_lead_with_its_sign():
    ref = np.arange(100) * TREF
    div = ref + 2.0e-9 + 0.3e-9 * np.sin(np.arange(100))
    want = float(np.mean(div[10:91] - ref[10:91]))
    assert lm.mean_offset(div, ref, ref[10], ref[90]) == pytest.approx(want, abs=1e-15)
    assert lm.mean_offset(ref, div, div[10], div[90]) == pytest.approx(-want, abs=1e-12)


def test_offset_without_a_divider_edge_fails():
    ref = np.arange(100) * TREF
    div = np.delete(ref + 2e-9, 50)
    with pytest.raises(MeasureError):
        lm.mean_offset(div, ref, ref[10], ref[90])


# -----------------------------------------------------------------------------
# Calibration arithmetic
# -----------------------------------------------------------------------------

def bands_at(step=20e6, base=2.8e9):
    return lambda band: base + step * band


@pytest.mark.parametrize("fraction,want", [(0.3, 16), (0.7, 17)])
def test_band_search_takes_the_nearest_band(fraction, want):
    target = 2.8e9 + 20e6 * (16 + fraction)
    band, asked = lm.band_search(bands_at(), target)
    assert band == want
    assert len(asked) <= 6


def test_band_search_stops_at_the_ends():
    assert lm.band_search(bands_at(), 2.0e9)[0] == 0
    assert lm.band_search(bands_at(), 4.0e9)[0] == 31


def test_lock_point_of_a_known_parabola():
    v = np.array([0.35, 0.6, 0.85])
    f = 3.1e9 + 100e6 * (v - 0.6) - 40e6 * (v - 0.6) ** 2
    target = 3.1e9 + 100e6 * 0.1 - 40e6 * 0.01
    vlock, kvco, _ = lm.lock_point(v, f, target)
    assert vlock == pytest.approx(0.7, abs=1e-9)
    assert kvco == pytest.approx(100e6 - 80e6 * 0.1, rel=1e-9)


def test_lock_point_refuses_a_falling_or_short_curve():
    v = np.array([0.35, 0.6, 0.85])
    with pytest.raises(MeasureError):
        lm.lock_point(v, [3.2e9, 3.1e9, 3.0e9], 3.1e9)
    with pytest.raises(MeasureError):
        lm.lock_point(v, [3.0e9, 3.01e9, 3.02e9], 3.5e9)
    with pytest.raises(MeasureError):
        lm.lock_point(v[:2], [3.0e9, 3.1e9], 3.05e9)


@pytest.mark.parametrize("kvco,want", [(100e6, 14), (50e6, 29), (200e6, 7)])
def test_pump_code_scales_with_one_over_kvco(kvco, want):
    assert lm.pump_code(kvco) == want


def test_pump_code_refuses_a_gain_out_of_range():
    with pytest.raises(MeasureError):
        lm.pump_code(10e6)
    with pytest.raises(MeasureError):
        lm.pump_code(-5e6)


@pytest.mark.parametrize("vlock,want", [(0.60, 30), (0.3549, 5), (0.8551, 56)])
def test_vforce_code(vlock, want):
    assert lm.vforce_code(vlock) == want


def test_oscillator_table_follows_the_fit():
    coeffs = np.array([-40e6, 148e6, 3.0e9])
    v, f = lm.oscillator_table(coeffs)
    assert v[0] == pytest.approx(0.2) and v[-1] == pytest.approx(1.0)
    assert f == pytest.approx(np.polyval(coeffs, v))


# ---- count levels ----------------------------------------------------------------------

def test_window_mean_reads_the_level_under_a_ripple():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.6 + 0.011 * np.sin(2 * np.pi * 6.25e9 * t) + np.where(t < 6e-9, 0.05, 0.0)
    assert lm.window_mean(t, v, 6e-9, 7.6e-9) == pytest.approx(0.6, abs=1e-4)


def test_window_mean_weights_by_time_not_by_point():
    t = np.concatenate((np.linspace(0, 1e-9, 1001), [2e-9]))
    v = t / 2e-9
    assert lm.window_mean(t, v, 0, 2e-9) == pytest.approx(0.5, abs=1e-9)


def test_window_mean_refuses_a_window_without_points():
    with pytest.raises(MeasureError):
        lm.window_mean([1e-9, 2e-9], [0.6, 0.6], 6e-9, 7.5e-9)


def test_window_mean_refuses_a_garbled_record():
    with pytest.raises(MeasureError):
        lm.window_mean([6.1e-9, 6.2e-9, 7e-9], [0.6, 0.6], 6e-9, 7.5e-9)
    with pytest.raises(MeasureError):
        lm.window_mean([6.1e-9, 6.2e-9, 7e-9], [0.6, np.nan, 0.6], 6e-9, 7.5e-9)


# -----------------------------------------------------------------------------
# Release cycle
# -----------------------------------------------------------------------------

def forced_edges(periods=400, behind=3.05e-9):
    """Reference rising edges and the divider's edges under force: `behind` the reference on
    average, moved by the MASH residue in oscillator periods."""
    ratio = NINT + WORD / 2**24
    moduli = mash.m_sequence(WORD, NINT, periods)
    residue = np.concatenate(([0.0], np.cumsum(moduli - ratio)))
    residue -= residue.mean()
    ref = 1e-9 + np.arange(periods + 1) * TREF
    div = ref + behind + residue * TREF / ratio
    return ref, div


def test_release_margin_known_answer():
    ref = np.arange(40) * TREF
    div = ref + 3.05e-9
    assert lm.release_margin(div, ref, 12 * TREF + 4e-9) == pytest.approx(3.05e-9, abs=1e-15)
    assert lm.release_margin(div, ref, 12 * TREF + 2e-9) == pytest.approx(3.05e-9 - TREF, abs=1e-15)


def test_release_margin_reads_a_leading_edge_negative():
    ref = np.arange(40) * TREF
    div = ref + 3.05e-9
    div[12] = ref[12] + 4.3e-9
    margin = lm.release_margin(div, ref, 12 * TREF + 4e-9)
    assert margin == pytest.approx(4.3e-9 - TREF, abs=1e-15)
    assert margin < 0


def test_release_margin_is_not_symmetric_in_its_records():
    ref = np.arange(40) * TREF
    div = ref + 1.2e-9
    release = 12 * TREF + 4e-9
    assert lm.release_margin(div, ref, release) == pytest.approx(1.2e-9, abs=1e-15)
    assert lm.release_margin(ref, div, release) == pytest.approx(-1.2e-9, abs=1e-15)


def test_release_margin_of_a_truncated_record_fails():
    ref = np.arange(40) * TREF
    div = ref + 3.05e-9
    release = 12 * TREF + 4e-9
    with pytest.raises(MeasureError):
        lm.release_margin(div[:13], ref, release)
    with pytest.raises(MeasureError):
        lm.release_margin(div, ref[:14], release)
    with pytest.raises(MeasureError):
        lm.release_margin(np.delete(div, 13), ref, release)


def test_release_cycle_skips_a_divider_edge_past_the_release():
    ref, div = forced_edges()
    falls = ref[:-3] + TREF / 2
    late = np.nonzero(div[:-3] > falls)[0]
    assert late.size > 0
    k = int(late[0])
    release, margin = lm.release_cycle(div, ref, falls[k:], 0.7e-9)
    assert release > falls[k]
    assert margin >= 0.7e-9
    assert lm.release_margin(div, ref, falls[k]) < 0


def test_release_cycle_takes_the_first_candidate_that_clears():
    ref, div = forced_edges()
    falls = ref[:-3] + TREF / 2
    margins = np.array([lm.release_margin(div, ref, fall) for fall in falls])
    want = int(np.argmax(margins >= 0.7e-9))
    assert lm.release_cycle(div, ref, falls, 0.7e-9) == (pytest.approx(falls[want]), pytest.approx(margins[want]))
    close = ref + 0.5e-9
    with pytest.raises(MeasureError):
        lm.release_cycle(close, ref, close[:-3] + 1e-9, 0.7e-9)
    assert lm.release_cycle(close, ref, close[:-3] + 1e-9, 0.4e-9)[1] == pytest.approx(0.5e-9, abs=1e-15)
