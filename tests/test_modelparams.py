# ==============================================================================
# test_modelparams.py: the model parameters' arithmetic on synthetic records
# ==============================================================================

import json

import numpy as np
import pytest

from benches import modelparams as mp
from benches import pumpdc
from benches.spicerun import BenchError

FREQ = np.logspace(6, 9, 31)


# ---- oscillator table ----------------------------------------------------------

def level_rows(bands=32):
    order = np.random.default_rng(3).permutation(bands)
    return [(band, 0.0, 0.0, 1e-9, 3.0e9 + band * 20e6, 0.1e6) for band in order]


def test_band_column_orders_the_bands():
    column = mp.band_column(level_rows())
    assert column == pytest.approx(3.0e9 + np.arange(32) * 20e6)


@pytest.mark.parametrize("rows", [level_rows()[:-1], level_rows() + level_rows()[:1],
                                  level_rows()[:-1] + [(32, 0, 0, 1e-9, 3e9, 0)]])
def test_band_column_fails_on_a_missing_repeated_or_unknown_band(rows):
    with pytest.raises(BenchError):
        mp.band_column(rows)


# ---- AC records ----------------------------------------------------------------

def test_complex_record_reads_pairs(tmp_path):
    path = tmp_path / "tune.txt"
    np.savetxt(path, np.column_stack([FREQ, np.ones_like(FREQ), -FREQ * 1e-9, 2 * FREQ, FREQ * 0]))
    freq, (a, b) = mp.complex_record(path, 2)
    assert freq == pytest.approx(FREQ)
    assert a == pytest.approx(1 - 1j * FREQ * 1e-9)
    assert b == pytest.approx(2 * FREQ + 0j)


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "1e6 1 x 2 3\n2e6 1 2 3 4\n", "1e6 1 2 3 4\n"])
def test_complex_record_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "tune.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        mp.complex_record(path, 2)


def test_complex_record_fails_on_no_file(tmp_path):
    with pytest.raises(BenchError):
        mp.complex_record(tmp_path / "none.txt", 1)


def test_node_capacitance_of_a_capacitor():
    current = -1j * 2 * np.pi * FREQ * 0.93e-12
    assert mp.node_capacitance(FREQ, current) == pytest.approx(0.93e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("freq, sign", [(FREQ[1:], -1), (FREQ, 1)])
def test_node_capacitance_fails_without_its_point_or_on_an_inductive_node(freq, sign):
    with pytest.raises(BenchError):
        mp.node_capacitance(freq, sign * 1j * 2 * np.pi * freq * 1e-12)


# ---- tuning path ----------------------------------------------------------------

def slice_gate(share, tau, second=0.0):
    s = 2j * np.pi * FREQ
    return share * s * tau / (1 + s * tau) / (1 + s * second)


@pytest.mark.parametrize("share, tau", [(0.05, 11.4e-9), (0.2, 10e-9), (0.14, 3.5e-9)])
def test_gate_fit_recovers_share_and_tau(share, tau):
    assert mp.gate_fit(FREQ, slice_gate(share, tau)) == pytest.approx((share, tau), rel=1e-9)


def test_gate_fit_fails_on_a_second_pole():
    with pytest.raises(BenchError):
        mp.gate_fit(FREQ, slice_gate(0.2, 10e-9, 10e-9))


@pytest.mark.parametrize("gate", [slice_gate(0.2, 10e-9)[20:], -slice_gate(0.2, 10e-9),
                                  np.where(FREQ < 5e6, np.nan, slice_gate(0.2, 10e-9))])
def test_gate_fit_fails_on_few_points_a_wrong_sign_or_no_number(gate):
    freq = FREQ[20:] if gate.size < FREQ.size else FREQ
    with pytest.raises(BenchError):
        mp.gate_fit(freq, gate)


def test_tuning_lag_weighs_slices_by_their_slope():
    pole, share, gate_tau = mp.tuning_lag([0.1, 0.2], [10e-9, 12e-9], [-1.0, -3.0])
    assert pole == pytest.approx((0.1 * 10e-9 + 3 * 0.2 * 12e-9) / 4)
    assert share == pytest.approx(0.7 / 4)
    assert gate_tau == pytest.approx(46e-9 / 4)
    swapped, _, _ = mp.tuning_lag([0.1, 0.2], [10e-9, 12e-9], [-3.0, -1.0])
    assert swapped == pytest.approx((3 * 0.1 * 10e-9 + 0.2 * 12e-9) / 4)


@pytest.mark.parametrize("shares, taus, slopes", [([0.1, 0.2], [10e-9, 12e-9], [1.0, 3.0]),
                                                   ([0.1], [10e-9, 12e-9], [-1.0, -3.0]),
                                                   ([0.1, np.nan], [10e-9, 12e-9], [-1.0, -3.0])])
def test_tuning_lag_fails_on_rising_capacitance_or_a_garbled_slice(shares, taus, slopes):
    with pytest.raises(BenchError):
        mp.tuning_lag(shares, taus, slopes)


# ---- pump ----------------------------------------------------------------------------

def sweep(points=None):
    v = -0.05 + 0.025 * np.arange(49) + 1e-12 * np.sin(np.arange(49))
    up = 187e-6 - 20e-6 * (v - 0.6) ** 2
    keep = np.ones(v.size, bool) if points is None else points
    return v[keep], up[keep], 194e-6 + 0 * v[keep], 47e-6 + 0 * v[keep]


def test_pump_window_keeps_the_span():
    out = mp.pump_window(*sweep())
    assert out["v"] == pytest.approx(0.025 * np.arange(45))
    assert out["up"][24] == pytest.approx(187e-6)
    assert out["dn"].size == out["bleed"].size == 45


def test_pump_window_clips_reversed_currents_at_the_rails():
    v, up, dn, bleed = sweep()
    up[-3] = -1e-9
    dn[3] = 0.0
    out = mp.pump_window(v, up, dn, bleed)
    assert out["up"][-1] == 0.0 and out["dn"][1] == 0.0
    assert np.all(out["up"] >= 0)


def test_pump_window_fails_on_a_missing_point_or_a_dead_current():
    gap = np.ones(49, bool)
    gap[20] = False
    with pytest.raises(BenchError):
        mp.pump_window(*sweep(gap))
    v, up, dn, bleed = sweep()
    bleed[20] = 0.0
    with pytest.raises(BenchError):
        mp.pump_window(v, up, dn, bleed)


def test_pulsed_gain_refers_the_gain_to_the_measured_current():
    window = mp.pump_window(*sweep())
    assert mp.pulsed_gain(0.99, window, design=187.5e-6) == pytest.approx(0.99 * 187.5 / 187)
    assert mp.pulsed_gain(0.87, window, design=187.5e-6, at=0.3) == pytest.approx(
        0.87 * 187.5e-6 / (187e-6 - 20e-6 * 0.09))
    with pytest.raises(BenchError):
        mp.pulsed_gain(0.99, window, at=1.15)


def step_record(tau_up, tau_down, low=187e-6, high=212e-6):
    """A current that steps from low to high at the first code step and back at the second,
    each exponential with its time constant."""
    _, up_step, down_step, stop = pumpdc.step_times()
    t = np.arange(0.0, stop + 1e-12, 0.05e-9)
    i = np.full(t.size, low)
    rising = (t >= up_step) & (t < down_step)
    i[rising] = high + (low - high) * np.exp(-(t[rising] - up_step) / tau_up)
    falling = t >= down_step
    i[falling] = low + (i[rising][-1] - low) * np.exp(-(t[falling] - down_step) / tau_down)
    return t, i


@pytest.mark.parametrize("low", [187e-6, 100e-6])
def test_settle_tau_of_an_exponential(low):
    _, up_step, down_step, stop = pumpdc.step_times()
    t, i = step_record(9e-9, 6e-9, low)
    assert mp.settle_tau(t, i, up_step, down_step) == pytest.approx(9e-9, rel=0.01)
    assert mp.settle_tau(t, i, down_step, stop) == pytest.approx(6e-9, rel=0.01)


def test_step_taus_takes_the_slowest_in_either_order():
    t, fast = step_record(4e-9, 5e-9)
    _, slow = step_record(9e-9, 3e-9)
    assert mp.step_taus(t, (fast, slow)) == pytest.approx(9e-9, rel=0.01)
    assert mp.step_taus(t, (slow, fast)) == pytest.approx(9e-9, rel=0.01)
    _, late = step_record(3e-9, 11e-9)
    assert mp.step_taus(t, (late, fast)) == pytest.approx(11e-9, rel=0.01)


def test_settle_tau_fails_on_a_current_still_moving_cut_short_or_not_stepping():
    _, up_step, down_step, _ = pumpdc.step_times()
    t, i = step_record(300e-9, 6e-9, 100e-6)
    with pytest.raises(BenchError):
        mp.settle_tau(t, i, up_step, down_step)
    t, i = step_record(9e-9, 6e-9)
    short = t < down_step - 1e-9
    with pytest.raises(BenchError):
        mp.settle_tau(t[short], i[short], up_step, down_step)
    with pytest.raises(BenchError):
        mp.settle_tau(t, np.full(t.size, 187e-6), up_step, down_step)


# ---- force path, filter, divider ------------------------------------------------------

ROWS = [(27.0, 0.85, 0.85, 0.8493), (27.0, 0.35, 0.35, 0.3504), (27.0, 0.6, 0.6, 0.6004)]


def test_forced_levels_follow_the_codes():
    assert mp.forced_levels(ROWS, (5, 30, 55)) == [0.3504, 0.6004, 0.8493]


@pytest.mark.parametrize("rows", [ROWS[:2], ROWS + ROWS[:1], ROWS[:2] + [(27.0, 0.6, 0.6, np.nan)]])
def test_forced_levels_fail_on_a_missing_repeated_or_empty_reading(rows):
    with pytest.raises(BenchError):
        mp.forced_levels(rows, (5, 30, 55))


PARTS = {"c1": ("cap_cmim", ["vctrl", "vss"], ""), "r2": ("rppd", ["vg2", "vc2", "vss"], ""),
         "r3": ("rppd", ["vg3", "vc3", "vss"], "")}
LOG = "i(viref) = -4.96e-05\ni(vr2) = -1.6724e-04\ni(vr3) = -1.2528e-04\n"


def test_resistance_picks_the_part_between_its_ends():
    assert mp.resistance(PARTS, LOG) == pytest.approx(1 / 1.6724e-04)
    assert mp.resistance(PARTS, LOG, ("vc3", "vg3")) == pytest.approx(1 / 1.2528e-04)


@pytest.mark.parametrize("parts, text", [(PARTS, "i(vr3) = -1.2528e-04\n"), (PARTS, LOG + "i(vr2) = -1e-4\n"),
                                         ({**PARTS, "r2b": ("rppd", ["vc2", "vg2", "vss"], "")}, LOG),
                                         (PARTS, "i(vr2) = 0\n")])
def test_resistance_fails_on_a_missing_repeated_or_zero_current(parts, text):
    with pytest.raises(BenchError):
        mp.resistance(parts, text)


def pulses(widths, period=8e-9):
    t = np.arange(0.0, period * (len(widths) + 1), 5e-12)
    v = np.zeros(t.size)
    for k, width in enumerate(widths):
        v[(t >= (k + 0.5) * period) & (t < (k + 0.5) * period + width)] = 1.2
    return t, v


def test_mean_high_of_equal_pulses():
    t, v = pulses([2.09e-9] * 4)
    assert mp.mean_high(t, v, 0.6, 3) == pytest.approx(2.09e-9, abs=10e-12)


@pytest.mark.parametrize("widths", [[2e-9, 2e-9], [2e-9, 2e-9, 2.5e-9, 2e-9], [2.5e-9, 2e-9, 2e-9, 2e-9]])
def test_mean_high_fails_on_too_few_or_unequal_pulses(widths):
    t, v = pulses(widths)
    with pytest.raises(BenchError):
        mp.mean_high(t, v, 0.6, 3)


# ---- the parameter file ----------------------------------------------------------------

def params():
    return {"corner": "tt", "fref": 125e6,
            "vco": {"levels": [0.35, 0.6, 0.85],
                    "f": [[3.0e9 + b * 20e6 + d * 25e6 for d in range(3)] for b in range(32)]},
            "tune_tau": 1.3e-9, "c_vctrl": 5.6e-12, "r2": 6e3, "c2": 112e-12, "r3": 8e3,
            "c3": {"v": [0.35, 0.6, 0.85], "c": [1.24e-12, 0.93e-12, 0.66e-12]},
            "transfer": {"ref_high": 4e-9, "close_delay": 0.3e-9, "v": [0.35, 0.6, 0.85], "ron2": [80.0, 100.0, 80.0],
                         "ron3": [160.0, 200.0, 160.0]},
            "pump": {"code": 14, "v": [0.3, 0.6, 0.9], "up": [187e-6] * 3, "dn": [194e-6] * 3,
                     "bleed": [47e-6] * 3},
            "gain_sustained": 0.99, "gain_pulsed": 0.995,
            "gain_dip": {"depth": 0.1, "tau": 80e-9}, "icp_tau": 9e-9,
            "force": {"codes": [5, 30, 55], "level": [0.35, 0.6, 0.85]},
            "force_r": 0.1, "pfd_reset": 516e-12, "div_delay": 479e-12, "fdiv_high": 2.09e-9,
            "iref": 49.6e-6}


def test_check_passes_a_whole_file_and_dumps_round_trips():
    whole = params()
    assert mp.check(whole) is whole
    assert json.loads(mp.dumps(whole)) == whole


@pytest.mark.parametrize("change", [
    lambda p: p.pop("icp_tau"),
    lambda p: p.update(div_delay=float("nan")),
    lambda p: p.update(force_r=-1.0),
    lambda p: p["vco"].update(f=p["vco"]["f"][:31]),
    lambda p: p["pump"].update(dn=[194e-6] * 2),
    lambda p: p["c3"].update(c=[1e-12, 0.0, 1e-12]),
    lambda p: p["force"].update(level=[0.35, float("nan"), 0.85]),
    lambda p: p.pop("transfer"),
    lambda p: p["transfer"].update(ref_high=8e-9),
    lambda p: p["transfer"].update(close_delay=-1e-12),
    lambda p: p["transfer"].update(close_delay=4e-9),
    lambda p: p["transfer"].pop("close_delay"),
    lambda p: p["transfer"].update(ron3=[160.0, 0.0, 160.0]),
])
def test_check_fails_on_a_missing_key_or_a_bad_value(change):
    broken = params()
    change(broken)
    with pytest.raises(BenchError):
        mp.check(broken)


def dip_runs(depth, tau, pairs=30, final=0.99):
    """Cycle means of the gain decks whose pair gain falls short of `final` by
    depth exp(-t / tau), t the pair's start after the widening."""
    tref = 8e-9
    unit = pumpdc.WIDEN * pumpdc.ICP_DESIGN / tref
    t = 2 * tref * np.arange(pairs)
    pair_gain = final * (1 - depth * np.exp(-t / tau))
    alternating = np.full(pumpdc.LEAD_CYCLES + 2 * pairs, 1e-4)
    sustained = alternating.copy()
    sustained[pumpdc.LEAD_CYCLES:] += np.repeat(pair_gain, 2) * unit
    return sustained, alternating


def test_gain_dip_reads_a_known_dip():
    for depth, tau in ((0.12, 60e-9), (0.05, 150e-9)):
        dip = mp.gain_dip(*dip_runs(depth, tau), 0.99)
        assert dip["depth"] == pytest.approx(depth, rel=1e-6)
        # the area of a sampled exponential over its first value: tau within a pair's width
        assert dip["tau"] == pytest.approx(tau, abs=16e-9)


def test_gain_dip_fails_on_a_short_garbled_or_unsettled_run():
    sustained, alternating = dip_runs(0.1, 60e-9)
    with pytest.raises(BenchError):
        mp.gain_dip(sustained[:10], alternating[:10], 0.99)
    garbled = sustained.copy()
    garbled[5] = np.nan
    with pytest.raises(BenchError):
        mp.gain_dip(garbled, alternating, 0.99)
    with pytest.raises(BenchError):
        mp.gain_dip(*dip_runs(0.1, 2e-6), 0.99)


SWITCH_LOG = ("Note: op\nswitch 0.35 1.25e-04 6.25e-05\nswitch 0.6 1.0e-04 5.0e-05\n"
              "switch 0.85 1.25e-04 6.25e-05\n")


def test_switch_rows_read_each_resistance():
    ron2, ron3 = mp.switch_rows(SWITCH_LOG, (0.35, 0.6, 0.85))
    assert ron2 == pytest.approx([80.0, 100.0, 80.0])
    assert ron3 == pytest.approx([160.0, 200.0, 160.0])


@pytest.mark.parametrize("text", [SWITCH_LOG.replace("switch 0.6 1.0e-04 5.0e-05\n", ""),
                                  SWITCH_LOG + "switch 0.6 1.0e-04 5.0e-05\n",
                                  SWITCH_LOG.replace("1.0e-04 5.0e-05", "0 5.0e-05"),
                                  SWITCH_LOG.replace("1.0e-04 5.0e-05", "-1.0e-04 5.0e-05"),
                                  SWITCH_LOG.replace("1.0e-04 5.0e-05", "nan 5.0e-05"),
                                  SWITCH_LOG.replace("1.0e-04 5.0e-05", "1.0e-04 x")])
def test_switch_rows_fail_on_a_missing_repeated_or_bad_reading(text):
    with pytest.raises(BenchError):
        mp.switch_rows(text, (0.35, 0.6, 0.85))


def switch_current(close_at, period=8e-9, full=2e-5, rise=0.2e-9):
    """A switch's current over two periods: off while the reference is high, ramping on from
    close_at after its fall over `rise`, off at the next rising edge."""
    t = np.arange(0.0, 3 * period, 1e-12)
    phase = t % period
    on = np.clip((phase - period / 2 - close_at) / rise, 0.0, 1.0)
    return t, full * on


def test_closed_time_counts_the_charge_at_full_current():
    t, i = switch_current(0.4e-9)
    assert mp.closed_time(t, i, 8e-9, 8e-9) == pytest.approx(4e-9 - 0.4e-9 - 0.1e-9, rel=1e-3)
    t, i = switch_current(0.1e-9)
    assert mp.closed_time(t, i, 8e-9, 8e-9) == pytest.approx(4e-9 - 0.1e-9 - 0.1e-9, rel=1e-3)
    # a spike of five times the full current for 0.1 ns adds its charge but leaves the full
    # current's estimate alone
    spiked = np.where((t > 12.0e-9) & (t < 12.1e-9), 1e-4, i)
    assert mp.closed_time(t, spiked, 8e-9, 8e-9) == pytest.approx(3.8e-9 + 0.1e-9 * 5, rel=2e-3)


@pytest.mark.parametrize("cut", ["short", "dead", "nan"])
def test_closed_time_fails_on_a_short_dead_or_garbled_record(cut):
    t, i = switch_current(0.4e-9)
    if cut == "short":
        t, i = t[t < 12e-9], i[t < 12e-9]
    elif cut == "dead":
        i = np.zeros_like(i)
    else:
        i = i.copy()
        i[9000] = np.nan
    with pytest.raises(BenchError):
        mp.closed_time(t, i, 8e-9, 8e-9)
