# =============================================================================
# test_noise.py: phase spectrum, jitter and spur on synthetic edges
# =============================================================================

import math

import numpy as np
import pytest

from benches.measure import MeasureError
from model import mash, noise

FREF  = 125e6
NINT  = 25
WORD  = 3172232
RATIO = NINT + WORD / 2**24
FOUT  = RATIO * FREF


def modulated_record(stop, tone=(0.0, 1e6), white=0.0, seed=1):
    """Divider edges of an oscillator at RATIO x FREF whose phase carries a tone (amplitude
    rad, frequency) and white phase noise of `white` rad rms at each edge, counting the
    MASH's moduli."""
    moduli = mash.m_sequence(WORD, NINT, int(stop * FREF) + 50)
    cycles = np.cumsum(moduli).astype(float)
    amplitude, freq = tone

    def phi(t):
        return amplitude * np.sin(2 * np.pi * freq * t)

    # the oscillator reaches cycle c at t where FOUT t + phi(t) / 2 pi = c
    t = cycles / FOUT
    for _ in range(6):
        t = (cycles - phi(t) / (2 * np.pi)) / FOUT
    t = t - np.random.default_rng(seed).normal(0.0, white, t.size) / (2 * np.pi * FOUT)
    keep = t < stop
    return {"div": t[keep], "m": moduli[1:][:np.count_nonzero(keep)]}


# -----------------------------------------------------------------------------
# Phase from edges
# -----------------------------------------------------------------------------

def test_excess_phase_follows_the_oscillator_and_its_sign():
    record = modulated_record(40e-6, tone=(3e-3, 1e6))
    div, phase = noise.excess_phase(record, RATIO, FREF)
    want = 3e-3 * np.sin(2 * np.pi * 1e6 * div)
    assert phase - phase[0] == pytest.approx(want - want[0], abs=2e-6)


def test_excess_phase_fails_on_a_swapped_or_lost_edge():
    record = modulated_record(20e-6)
    swapped = record["div"].copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(MeasureError):
        noise.excess_phase(dict(record, div=swapped), RATIO, FREF)
    lost = dict(record, div=np.delete(record["div"], 500), m=np.delete(record["m"], 500))
    with pytest.raises(MeasureError):
        noise.excess_phase(lost, RATIO, FREF)


# -----------------------------------------------------------------------------
# Spectrum and jitter
# -----------------------------------------------------------------------------

def test_white_phase_noise_integrates_to_its_share_of_the_band():
    sigma = 1e-3
    phase = np.random.default_rng(2).normal(0.0, sigma, 2**18)
    freq, psd = noise.phase_psd(phase, FREF)
    power = noise.band_power(freq, psd, *noise.JITTER_BAND)
    band = noise.JITTER_BAND[1] - noise.JITTER_BAND[0]
    assert power == pytest.approx(sigma ** 2 * band / (FREF / 2), rel=0.05)
    assert noise.jitter_ps(freq, psd, FOUT) == pytest.approx(
        sigma * math.sqrt(band / (FREF / 2)) / (2 * math.pi * FOUT) * 1e12, rel=0.03)


def test_a_phase_tone_gives_its_rms_as_jitter():
    t = np.arange(2**17) / FREF
    amplitude = 2e-3
    phase = amplitude * np.sin(2 * np.pi * 1e6 * t) + 1e-3 * t / t[-1]
    freq, psd = noise.phase_psd(phase, FREF)
    want = amplitude / math.sqrt(2) / (2 * math.pi * FOUT) * 1e12
    assert noise.jitter_ps(freq, psd, FOUT) == pytest.approx(want, rel=0.02)
    # twice the tone reads twice the jitter; a band that leaves the tone out reads none of it
    freq2, psd2 = noise.phase_psd(2 * phase, FREF)
    assert noise.jitter_ps(freq2, psd2, FOUT) == pytest.approx(2 * want, rel=0.02)
    assert noise.jitter_ps(freq, psd, FOUT, band=(2e6, 20e6)) < 0.01 * want


def test_jitter_of_the_edges_matches_the_phase_they_carry():
    record = modulated_record(500e-6, tone=(2e-3, 1e6), white=0.5e-3)
    _, phase = noise.excess_phase(record, RATIO, FREF)
    freq, psd = noise.phase_psd(phase, FREF)
    band = noise.JITTER_BAND[1] - noise.JITTER_BAND[0]
    want = math.sqrt((2e-3) ** 2 / 2 + (0.5e-3) ** 2 * band / (FREF / 2)) / (2 * math.pi * FOUT) * 1e12
    assert noise.jitter_ps(freq, psd, FOUT) == pytest.approx(want, rel=0.05)


def test_spectrum_and_band_fail_on_a_short_or_garbled_record():
    with pytest.raises(MeasureError):
        noise.phase_psd(np.zeros(int(FREF / noise.RESOLUTION)), FREF)
    bad = np.zeros(2**17)
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        noise.phase_psd(bad, FREF)
    freq, psd = noise.phase_psd(np.random.default_rng(3).normal(0, 1e-3, 2**17), FREF)
    with pytest.raises(MeasureError):
        noise.band_power(freq, psd, 1e3, 20e6)
    with pytest.raises(MeasureError):
        noise.band_power(freq, psd, 10e3, 70e6)
    with pytest.raises(MeasureError):
        noise.band_power(freq, psd, 20e6, 10e3)


# -----------------------------------------------------------------------------
# Spurs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [1e-3, 2e-3, 6.3e-3])
def test_tone_reads_its_sideband(amplitude):
    t = np.arange(50000) / FREF
    phase = amplitude * np.cos(2 * np.pi * 1e6 * t + 0.7) + 0.02 + 5e-4 * t / t[-1]
    phase += np.random.default_rng(4).normal(0, 1e-3, t.size)
    assert noise.tone_dbc(phase, FREF, 1e6) == pytest.approx(20 * math.log10(amplitude / 2), abs=0.2)


def test_tone_of_the_edges_and_one_elsewhere():
    record = modulated_record(100e-6, tone=(2e-3, 1e6))
    _, phase = noise.excess_phase(record, RATIO, FREF)
    assert noise.tone_dbc(phase, FREF, 1e6) == pytest.approx(20 * math.log10(1e-3), abs=0.1)
    assert noise.tone_dbc(phase, FREF, 1.7e6) < 20 * math.log10(1e-3) - 40


def test_tone_fails_on_a_short_or_garbled_record():
    t = np.arange(1000) / FREF
    with pytest.raises(MeasureError):
        noise.tone_dbc(np.sin(2 * np.pi * 1e6 * t), FREF, 1e6)
    phase = np.sin(2 * np.pi * 1e6 * np.arange(50000) / FREF)
    phase[7] = np.inf
    with pytest.raises(MeasureError):
        noise.tone_dbc(phase, FREF, 1e6)


# -----------------------------------------------------------------------------
# Loop sources
# -----------------------------------------------------------------------------

def loop_case():
    from test_model import CODE, loop_params
    return loop_params(), 6, CODE, 0.6, 25.0


def test_reference_and_oscillator_share_the_loop():
    params, band, code, vlock, ratio = loop_case()
    freq = np.logspace(3, 8, 51)
    h = noise.transfers(params, band, code, vlock, ratio, freq)
    assert h["reference"] / ratio + h["oscillator"] == pytest.approx(np.ones(freq.size))
    assert abs(h["reference"][0]) == pytest.approx(ratio, rel=1e-3)
    assert abs(h["oscillator"][0]) < 1e-3 and abs(h["oscillator"][-1]) == pytest.approx(1, abs=0.01)


def test_pump_noise_in_band_reads_two_pi_n_over_icp():
    params, band, code, vlock, ratio = loop_case()
    icp = (code + 1) * 12.5e-6
    h = noise.transfers(params, band, code, vlock, ratio, [1e3, 1e8])
    assert abs(h["current"][0]) == pytest.approx(2 * math.pi * ratio / icp, rel=2e-3)
    assert abs(h["current"][1]) < 1e-3 * abs(h["current"][0])


def test_resistor_noise_enters_through_its_branch():
    params, band, code, vlock, ratio = loop_case()
    freq = np.array([1e4, 1e6, 1e7])
    h = noise.transfers(params, band, code, vlock, ratio, freq)
    s = 2j * np.pi * freq
    assert h["r2"] == pytest.approx(h["current"] / (6e3 + 1 / (s * 112e-12)), rel=1e-9, abs=0)
    volts = noise.resistor_noise(params, band, code, vlock, 27.0)
    assert volts["r2"] == pytest.approx(4 * 1.380649e-23 * 300.15 * 6e3, rel=1e-9, abs=0)
    assert volts["r3"] == pytest.approx(4 * 1.380649e-23 * 300.15 * 8e3, rel=1e-9, abs=0)


def test_a_flat_source_through_the_loop_integrates_on_a_log_grid():
    # the oscillator's own white phase floor of -150 dBc/Hz through the loop's highpass, on
    # the log grid against a fine linear one
    params, band, code, vlock, ratio = loop_case()
    freq = np.logspace(3, 8.5, 2001)
    h = noise.transfers(params, band, code, vlock, ratio, freq)
    floor = 2 * 10 ** (-150 / 10)
    psd = floor * np.abs(h["oscillator"]) ** 2
    got = noise.jitter_ps(freq, psd, 3.125e9)
    bare = noise.jitter_ps(freq, np.full(freq.size, floor), 3.125e9)
    assert bare == pytest.approx(math.sqrt(floor * (20e6 - 10e3)) / (2 * math.pi * 3.125e9) * 1e12, rel=1e-6)
    fine = np.linspace(10e3, 20e6, 400001)
    want = np.trapezoid(floor * np.abs(noise.transfers(params, band, code, vlock, ratio, fine)["oscillator"]) ** 2, fine)
    assert got == pytest.approx(math.sqrt(want) / (2 * math.pi * 3.125e9) * 1e12, rel=5e-3)
