# =============================================================================
# noise.py: phase noise, jitter and spurs from the model's edges
# =============================================================================

import math

import numpy as np

from benches.measure import MeasureError
from model.analysis import filter_paths, freq_error, loop_parts, open_loop, vco_cycles

JITTER_BAND = (10e3, 20e6)     # Hz, the jitter rows' integration band
RESOLUTION  = 5e3              # Hz, Welch segment's bin width: two bins under 10 kHz
TONE_PERIODS = 20              # least record, in periods of the tone read
BOLTZMANN   = 1.380649e-23


# -----------------------------------------------------------------------------
# Phase from edges
# -----------------------------------------------------------------------------

def excess_phase(record, ratio, fref):
    """The oscillator's MASH-removed excess phase at each divider edge, rad at ratio x fref:
    the cycles the moduli commanded against the time elapsed. Returns (edges, phase)."""
    freq_error(record, ratio, fref)
    div, cycles = vco_cycles(record)
    fout = ratio * fref
    phase = 2 * math.pi * (cycles - fout * (div - div[0]))
    return div, phase


# -----------------------------------------------------------------------------
# Spectrum and jitter
# -----------------------------------------------------------------------------

def phase_psd(phase, fs, resolution=RESOLUTION):
    """One-sided phase spectrum S_phi(f), rad^2/Hz, of samples at rate fs: Welch over Hann
    segments of fs / resolution samples, half overlapped, each with its line removed."""
    phase = np.asarray(phase, float)
    if phase.ndim != 1 or not np.all(np.isfinite(phase)):
        raise MeasureError("the phase record is not a finite sequence")
    length = int(round(fs / resolution))
    if phase.size < 2 * length:
        raise MeasureError(f"the phase record holds {phase.size} samples, under two segments "
                           f"of {length} for {resolution:g} Hz")
    window = np.hanning(length)
    scale = 2 / (fs * np.sum(window ** 2))
    x = np.arange(length)
    spectra = []
    for start in range(0, phase.size - length + 1, length // 2):
        segment = phase[start:start + length]
        segment = segment - np.polyval(np.polyfit(x, segment, 1), x)
        spectra.append(np.abs(np.fft.rfft(segment * window)) ** 2)
    psd = np.mean(spectra, axis=0) * scale
    psd[0] = 0.0
    if length % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(length, 1 / fs), psd


def band_power(freq, psd, low, high):
    """Integral of a one-sided spectrum from low to high, trapezoidal, the ends interpolated."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if not (0 < low < high) or low < freq[1] or high > freq[-1]:
        raise MeasureError(f"{low:g} to {high:g} Hz lies outside the spectrum's "
                           f"{freq[1]:g} to {freq[-1]:g} Hz")
    inside = (freq > low) & (freq < high)
    f = np.concatenate(([low], freq[inside], [high]))
    s = np.concatenate(([np.interp(low, freq, psd)], psd[inside], [np.interp(high, freq, psd)]))
    return float(np.trapezoid(s, f))


def jitter_ps(freq, psd, fout, band=JITTER_BAND):
    """rms jitter over `band`, ps, of a one-sided phase spectrum at carrier fout."""
    return math.sqrt(band_power(freq, psd, *band)) / (2 * math.pi * fout) * 1e12


# -----------------------------------------------------------------------------
# Spurs
# -----------------------------------------------------------------------------

def tone_dbc(phase, fs, freq):
    """Sideband of a phase tone at `freq`, dBc: its amplitude A (rad) fitted by least squares
    beside an offset and a line, as 20 log10(A / 2)."""
    phase = np.asarray(phase, float)
    if phase.ndim != 1 or not np.all(np.isfinite(phase)):
        raise MeasureError("the phase record is not a finite sequence")
    if phase.size < TONE_PERIODS * fs / freq:
        raise MeasureError(f"the phase record spans under {TONE_PERIODS} periods of {freq:g} Hz")
    t = np.arange(phase.size) / fs
    basis = np.column_stack([np.cos(2 * np.pi * freq * t), np.sin(2 * np.pi * freq * t),
                             np.ones_like(t), t - t.mean()])
    (c, s, _, _), *_ = np.linalg.lstsq(basis, phase, rcond=None)
    amplitude = math.hypot(c, s)
    if amplitude == 0:
        raise MeasureError(f"no tone at {freq:g} Hz")
    return 20 * math.log10(amplitude / 2)


# -----------------------------------------------------------------------------
# Loop sources
# -----------------------------------------------------------------------------

def transfers(params, band, icp_code, vlock, ratio, freq):
    """Complex transfers to the output phase (rad at ratio x fref) of the calibrated loop
    linearised at vlock: from the reference's phase (rad at fref), the open-loop oscillator's
    phase, a current into vctrl (rad/A), and noise voltages in series with R2 and with R3
    (rad/V). The resistors are those the loop sees, switches and their duty counted."""
    freq = np.asarray(freq, float)
    s = 2j * np.pi * freq
    parts = loop_parts(params, band, icp_code, vlock)
    impedance, divider, tuning = filter_paths(parts, freq)
    g, _ = open_loop(params, band, icp_code, vlock, ratio, freq)
    closed = 1 / (1 + g)
    steer = 2 * np.pi * parts["kvco"] * divider * tuning / s * closed
    return {"reference": ratio * g * closed,
            "oscillator": closed,
            "current": steer * impedance,
            "r2": steer * impedance / (parts["r2"] + 1 / (s * parts["c2"])),
            "r3": steer}


def resistor_noise(params, band, icp_code, vlock, temp):
    """Thermal noise voltages of R2 and R3 as the loop sees them, V^2/Hz."""
    parts = loop_parts(params, band, icp_code, vlock)
    kelvin = temp + 273.15
    return {"r2": 4 * BOLTZMANN * kelvin * parts["r2"], "r3": 4 * BOLTZMANN * kelvin * parts["r3"]}
