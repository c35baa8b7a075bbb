# ==============================================================================
# test_oscnoise.py: ISF extraction and phase noise formula
# ==============================================================================

import math

import numpy as np
import pytest

from benches import oscnoise
from benches.measure import crossings

PERIOD = 318e-12
DT = 0.5e-12


# ---- synthetic tank ----------------------------------------------------------
# Figures far below 1 are compared with abs=0: pytest.approx's default 1e-12 floor would
# pass any of them.

def stepped_sine(steps, start=3e-9, spacing=16, offset=0.37):
    """Rising crossings of a sine whose phase steps by `steps` (rad, advance) at kick times
    spacing + offset cycles apart, and the kick times and their phases."""
    kicks = start + (np.arange(len(steps)) * spacing + offset + 0.13 * np.arange(len(steps))) * PERIOD
    stop = kicks[-1] + spacing * PERIOD
    t = np.arange(0.0, stop, DT)
    phase = 2 * np.pi * t / PERIOD + 0.2
    for kick, step in zip(kicks, steps):
        phase = phase + np.where(t >= kick, step, 0.0)
    before = 0.2 + np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    expected = (2 * np.pi * kicks / PERIOD + before) % (2 * np.pi)
    return crossings(t, np.sin(phase)), kicks, expected


# ---- ISF from crossings --------------------------------------------------------

def test_known_steps_and_phases_are_read():
    steps = [0.012, -0.020, 0.005, 0.0, -0.008]
    edges, kicks, expected = stepped_sine(steps)
    phase, step, period = oscnoise.phase_steps(edges, kicks)
    assert step == pytest.approx(steps, abs=2e-5)
    assert np.angle(np.exp(1j * (phase - expected))) == pytest.approx(np.zeros(len(steps)), abs=1e-4)
    assert period == pytest.approx(np.full(len(steps), PERIOD), rel=1e-6, abs=0)


@pytest.mark.parametrize("steps", [[0.004, 0.03, -0.01], [-0.01, 0.03, 0.004]])
def test_unequal_steps_read_in_either_order(steps):
    edges, kicks, _ = stepped_sine(steps)
    _, step, _ = oscnoise.phase_steps(edges, kicks)
    assert step == pytest.approx(steps, abs=2e-5)


def test_earlier_edges_read_as_a_positive_step():
    edges, kicks, _ = stepped_sine([0.05])
    shift = edges - (edges[0] + np.arange(edges.size) * PERIOD)
    assert shift[edges > kicks[0] + PERIOD] == pytest.approx(-0.05 / (2 * np.pi) * PERIOD, rel=1e-3, abs=0)
    _, step, _ = oscnoise.phase_steps(edges, kicks)
    assert step[0] == pytest.approx(0.05, abs=2e-5)


def test_a_lost_crossing_fails():
    edges, kicks, _ = stepped_sine([0.01, 0.02, -0.01])
    lost = np.delete(edges, 30)
    with pytest.raises(oscnoise.OscNoiseError, match="lost"):
        oscnoise.phase_steps(lost, kicks)


def test_an_extra_crossing_fails():
    edges, kicks, _ = stepped_sine([0.01, 0.02])
    extra = np.sort(np.append(edges, edges[20] + 0.5 * PERIOD))
    with pytest.raises(oscnoise.OscNoiseError, match="lost or extra"):
        oscnoise.phase_steps(extra, kicks)


def test_a_truncated_record_fails():
    edges, kicks, _ = stepped_sine([0.01, 0.02, -0.01])
    short = edges[edges < kicks[-1] + (oscnoise.SKIP + 1) * PERIOD]
    with pytest.raises(oscnoise.OscNoiseError, match="truncated"):
        oscnoise.phase_steps(short, kicks)


def test_a_record_ending_before_the_last_kick_fails():
    edges, kicks, _ = stepped_sine([0.01, 0.02])
    with pytest.raises(oscnoise.OscNoiseError):
        oscnoise.phase_steps(edges[edges < kicks[-1]], kicks)


@pytest.mark.parametrize("garble", ["nan", "order"])
def test_a_garbled_record_fails(garble):
    edges, kicks, _ = stepped_sine([0.01, 0.02])
    edges = edges.copy()
    if garble == "nan":
        edges[25] = np.nan
    else:
        edges[[25, 26]] = edges[[26, 25]]
    with pytest.raises(oscnoise.OscNoiseError, match="rising sequence"):
        oscnoise.phase_steps(edges, kicks)


# ---- kick charge and ISF scale ---------------------------------------------------

def test_kick_source_carries_its_share_of_q_max():
    q_max = 1.9e-12
    kicks = [(12e-9, 0.015), (17e-9, 0.03), (22e-9, 0.0)]
    line = oscnoise.kick_source(kicks, q_max)
    numbers = [float(x) for x in line.split("pwl(")[1].rstrip(")").replace("+", " ").split()]
    t, i = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(t) > 0)
    for kick, share in kicks[:2]:
        inside = (t >= kick - 10e-12) & (t <= kick + 10e-12)
        assert np.trapezoid(i[inside], t[inside]) == pytest.approx(share * q_max, rel=1e-4, abs=0)
    assert np.trapezoid(i, t) == pytest.approx(0.045 * q_max, rel=1e-4, abs=0)
    assert line.startswith("ikq    0 xv.tp ")


def test_isf_is_the_step_over_the_kick_share():
    gamma = oscnoise.isf_samples([0.015, -0.0075, 0.03, 1e-5], [0.015, 0.015, 0.03, 0.0])
    assert gamma[:3] == pytest.approx([1.0, -0.5, 1.0])
    assert np.isnan(gamma[3])


def test_isf_figures_of_a_shifted_cosine():
    phase = np.sort(np.random.default_rng(3).uniform(0, 2 * np.pi, 60))
    gamma_rms, gamma_dc = oscnoise.isf_figures(phase, np.cos(phase) + 0.1)
    assert gamma_rms == pytest.approx(math.sqrt(0.5 + 0.01), rel=0.02)
    assert gamma_dc == pytest.approx(0.1, abs=0.01)


def test_periodic_interp_wraps_round():
    grid = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    span = 2 * np.pi - 6.0 + 0.5
    assert oscnoise.periodic_interp(0.1, grid, values) == pytest.approx(4.0 - 3.0 * (0.1 + 2 * np.pi - 6.0) / span)


def test_recovery_reads_the_cycle_before_each_kick():
    t = np.arange(0, 10e-9, 1e-12)
    v = 0.5 * np.sin(2 * np.pi * t / PERIOD) * np.where(t > 6e-9, 1.02, 1.0)
    assert oscnoise.recovery(t, v, [3e-9, 5e-9], PERIOD, 0.5) == pytest.approx(0.0, abs=1e-3)
    assert oscnoise.recovery(t, v, [3e-9, 8e-9], PERIOD, 0.5) == pytest.approx(0.02, abs=1e-3)


# ---- device noise and L(f) -------------------------------------------------------

def test_phase_noise_formula_against_a_hand_value():
    # 0.7^2 x 1e-22 / (2 x (2e-12)^2 x (2 pi 1e6)^2) = 1.5515e-13, -128.09 dBc/Hz
    assert oscnoise.phase_noise_dbc(1e6, [(0.49, 1e-22)], 2e-12) == pytest.approx(-128.0925, abs=1e-3)


def test_flicker_term_falls_at_thirty_db_a_decade():
    terms = [(1e-6, 1e-22), (1e-2, lambda f: 1e-15 / f)]
    low, high = oscnoise.phase_noise_dbc(np.array([10.0, 100.0]), terms, 2e-12)
    assert low - high == pytest.approx(30.0, abs=0.01)


def test_effective_terms_of_flat_noise_reduce_to_gamma_rms():
    phase = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    gamma = np.cos(phase) + 0.1
    flat = np.full(8, 1e-22)
    bias = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    terms, eff_rms, eff_dc = oscnoise.effective_terms(phase, gamma, bias, flat, flat, flat * 1e-30)
    assert eff_rms == pytest.approx(math.sqrt(0.51), rel=1e-3)
    assert eff_dc == pytest.approx(0.1, rel=1e-3)
    assert terms[0][0] + terms[1][0] == pytest.approx(0.51, rel=1e-3)
    got = oscnoise.phase_noise_dbc(1e6, terms, 2e-12)
    assert got == pytest.approx(10 * math.log10(0.51 * 1e-22 / (2 * 4e-24 * (2 * math.pi * 1e6) ** 2)), abs=1e-3)


def test_modulated_noise_weighs_the_isf_where_it_is_large():
    phase = np.linspace(0, 2 * np.pi, 48, endpoint=False)
    bias = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    gamma = np.cos(phase)
    peaks = 1e-22 * (0.01 + np.cos(bias) ** 2)           # noise only near the ISF's peaks
    nulls = 1e-22 * (0.01 + np.sin(bias) ** 2)           # noise only near its zeros
    _, at_peaks, _ = oscnoise.effective_terms(phase, gamma, bias, peaks, peaks, peaks)
    _, at_nulls, _ = oscnoise.effective_terms(phase, gamma, bias, nulls, nulls, nulls)
    # rms of cos x |cos| is sqrt(3/8), of cos x |sin| sqrt(1/8)
    assert at_peaks == pytest.approx(math.sqrt(3 / 8), rel=0.03)
    assert at_nulls == pytest.approx(math.sqrt(1 / 8), rel=0.05)


def test_corner_is_where_flicker_meets_the_rest():
    terms = [(0.5, 1e-22), (0.01, 4e-22), (0.01, lambda f: 5e-15 / f)]
    corner = oscnoise.corner_hz(terms)
    assert corner == pytest.approx(0.01 * 5e-15 / (0.5e-22 + 0.04e-22), rel=1e-9, abs=0)


def test_flicker_fit_reads_white_and_coefficient():
    freq = np.logspace(3, 7, 21)
    white, coefficient = oscnoise.flicker_fit(freq, 2e-19 + 1e-14 / freq)
    assert white == pytest.approx(2e-19, rel=1e-6, abs=0)
    assert coefficient == pytest.approx(1e-14, rel=1e-6, abs=0)


def test_flicker_fit_refuses_another_shape_or_no_numbers():
    freq = np.logspace(3, 7, 21)
    with pytest.raises(oscnoise.OscNoiseError):
        oscnoise.flicker_fit(freq, 1e-19 / (1 + (freq / 1e5) ** 2))
    with pytest.raises(oscnoise.OscNoiseError):
        oscnoise.flicker_fit(freq[:2], np.array([1e-19, 1e-19]))
    broken = 2e-19 + 1e-14 / freq
    broken[4] = np.nan
    with pytest.raises(oscnoise.OscNoiseError):
        oscnoise.flicker_fit(freq, broken)


# ---- netlist reading ----------------------------------------------------------------

def test_coil_inductance_adds_both_halves():
    text = ".subckt coil a b ct vss\nla a ma 0.65n\nra ma ct 1.16\nlb b mb 650p\n.ends coil\n"
    assert oscnoise.coil_inductance(text) == pytest.approx(1.3e-9, rel=1e-9, abs=0)
    bare = ".subckt coil a b ct vss\nla a ma 1e-9\nlb b mb 0.3nH\n.ends coil\n"
    assert oscnoise.coil_inductance(bare) == pytest.approx(1.3e-9, rel=1e-9, abs=0)
    with pytest.raises(oscnoise.OscNoiseError):
        oscnoise.coil_inductance(".subckt other a b\n.ends\n")


def test_held_nodes_leave_sources_and_coil_alone():
    top = "vvco vdd33v 0 dc 3.3\nvc vctrls 0 dc 0.6\nrc vctrls vctrl 1k\n"
    data = {"time": 0, "v(xv.tp)": 0, "xv.tn": 0, "vdd33v": 0, "vctrl": 0, "vctrls": 0,
            "xv.xl.ma": 0, "xv.xq1.t": 0, "vvco#branch": 0, "xv.xq1.xxx#int": 0}
    assert [node for node, _ in oscnoise.held_nodes(top, data)] == ["vctrl", "xv.tn", "xv.tp", "xv.xq1.t"]
