# ==============================================================================
# test_divider.py: measurements of the divider bench
# ==============================================================================

import re

import numpy as np
import pytest

from benches import divider, measure


def ramp_record(clock_edges, q_edges, vdd=1.2, edge=40e-12):
    """A clock with rising edges at clock_edges and an output toggling at q_edges (mid-swing)."""
    t = np.arange(0, 12e-9, 1e-12)
    ck = np.zeros_like(t)
    for e in clock_edges:
        ck = np.where((t >= e) & (t < e + 1e-9), vdd, ck)
    q = np.zeros_like(t)
    level = 0.0
    for k, e in enumerate(q_edges):
        target = vdd if k % 2 == 0 else 0.0
        ramp = np.clip((t - (e - edge / 2)) / edge, 0, 1)
        q = np.where(t >= e - edge / 2, level + (target - level) * ramp, q)
        level = target
    return t, ck, q


def test_clock_to_output_known_delays():
    t, ck, q = ramp_record([1e-9, 4e-9, 7e-9], [1.2e-9, 4.3e-9])
    delay, edge = divider.clock_to_output(t, ck, q, 1.2)
    assert delay == pytest.approx(0.3e-9, abs=3e-12)      # the fall, the larger of the two
    assert edge == pytest.approx(32e-12, abs=3e-12)       # 10-90 % of a 40 ps ramp


def test_clock_to_output_larger_first():
    t, ck, q = ramp_record([1e-9, 4e-9, 7e-9], [1.35e-9, 4.1e-9])
    delay, _ = divider.clock_to_output(t, ck, q, 1.2)
    assert delay == pytest.approx(0.35e-9, abs=3e-12)


def test_clock_to_output_needs_both_edges():
    t, ck, q = ramp_record([1e-9, 4e-9], [1.2e-9])
    with pytest.raises(measure.MeasureError):
        divider.clock_to_output(t, ck, q, 1.2)


def test_clock_to_output_refuses_output_before_clock():
    t, ck, q = ramp_record([5e-9, 8e-9], [1.2e-9, 8.3e-9])
    with pytest.raises(measure.MeasureError):
        divider.clock_to_output(t, ck, q, 1.2)


def spice_time(text):
    """A SPICE time such as 2p, 3.5n or 1e-9, in seconds."""
    scale = {"p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_flipflop_deck_holds_the_falling_output(monkeypatch):
    monkeypatch.setattr(divider.sr, "includes", lambda *levels: "")
    deck = divider.flipflop_deck({"vdd": 1.2})

    def pulse(name):
        found = re.search(rf"^{name} .*pulse\((.*)\)", deck, re.M).group(1).split()
        return [spice_time(x) for x in found[2:]]

    ck_delay, _, _, _, ck_period = pulse("vck")
    d_delay, d_rise, _, d_width, _ = pulse("vd")
    stop = spice_time(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    clock = ck_delay + ck_period * np.arange(10)
    falls = clock[clock > d_delay + d_rise + d_width][0]     # first clock edge with d low again
    assert stop >= falls + 1e-9 - 1e-15                      # the bench's bound on clock to output


def test_entry_codes_every_modulus_and_refuses_others():
    for m in range(17, 34):
        nint, code = divider.entry(m)
        y = code - 16 if code > 8 else code
        assert nint + y == m
    with pytest.raises(Exception):
        divider.entry(40)


def divider_record(moduli, shift=None):
    """A 3.5 GHz input, four reset cycles of 24, then fdiv pulses counting `moduli` and two
    of 17; shift = (k, cycles) moves fdiv edge k late by that share of an input cycle."""
    tin = 1 / 3.5e9
    t = np.arange(0, 300e-9, tin / 20)
    vin = np.sin(2 * np.pi * 3.5e9 * t)
    counted = [24, 24, 24, 24] + list(moduli) + [17, 17]
    starts = (np.concatenate(([0], np.cumsum(counted))) + 5) * tin
    if shift:
        starts[shift[0]] += shift[1] * tin
    fdiv = np.zeros_like(t)
    for s in starts:
        fdiv[(t >= s) & (t < s + 1e-9)] = 1.2
    run = np.where(t > starts[3] + 0.5e-9, 1.2, 0.0)   # rises after E_0, the fourth edge
    return t, vin, fdiv, run


def test_check_counts_and_flags_a_wrong_cycle():
    moduli = [31, 32, 31, 33, 17]
    t, vin, fdiv, run = divider_record(moduli)
    good, bad, _ = divider.check(t, vin, fdiv, run, 1.2, moduli)
    assert sum(bad.values()) == 0 and sum(good.values()) == len(moduli)
    good, bad, _ = divider.check(t, vin, fdiv, run, 1.2, [31, 32, 31, 32, 17])
    assert bad[32] == 1 and good[32] == 1


def test_check_flags_cycles_off_the_input_grid():
    moduli = [31, 32, 31, 33, 17]
    t, vin, fdiv, run = divider_record(moduli, shift=(6, 0.4))
    good, bad, _ = divider.check(t, vin, fdiv, run, 1.2, moduli)
    # 32.4 and 30.6 input cycles round to the right counts but sit 0.4 off the grid
    assert bad[32] == 1 and bad[31] == 1
    assert good[31] == 1 and good[33] == 1 and good[17] == 1
    assert sum(bad.values()) == 2


def test_check_of_a_divider_that_never_started():
    t = np.arange(0, 50e-9, 1e-11)
    good, bad, e0 = divider.check(t, np.sin(2e10 * t), np.zeros_like(t), np.zeros_like(t), 1.2, [17, 33])
    assert e0 is None and bad[17] == 1 and bad[33] == 1



def test_check_counts_a_cycle_ending_past_the_last_input_edge_as_miscounted():
    moduli = [31, 32, 31, 33, 17]
    tin = 1 / 3.5e9
    t, vin, fdiv, run = divider_record(moduli, shift=(9, 0.2))
    keep = t <= (5 + 4 * 24 + sum(moduli) + 0.6) * tin     # ends 0.4 cycle after that edge
    good, bad, _ = divider.check(t[keep], vin[keep], fdiv[keep], run[keep], 1.2, moduli)
    assert bad[17] == 1 and good[17] == 0
    assert sum(good.values()) == 4 and sum(bad.values()) == 1

# ---- cell 2's mod window -------------------------------------------------------

def differential(t, rises, falls, swing=0.3, edge=20e-12):
    """A differential level of +-swing, low before the first edge, with linear edges of
    `edge` centred on the given crossing times."""
    v = np.full_like(t, -swing)
    for time, rising in sorted([(r, True) for r in rises] + [(f, False) for f in falls]):
        ramp = np.clip((t - time) / edge + 0.5, 0, 1)
        target = swing if rising else -swing
        v = np.where(t >= time - edge / 2, -target + 2 * target * ramp, v)
    return v


def mod_record(mod_rises, mod_falls):
    """Cell 2's clock o1 rising every 0.5 ns from 0.1 ns; its output o2 high for one clock
    cycle in three, falling 60 ps after the o1 rises at 1.1, 2.6, 4.1 ... ns; mod in mi2."""
    t = np.arange(0, 9e-9, 1e-12)
    o1 = np.sin(2 * np.pi * (t - 0.1e-9) / 0.5e-9)
    closing = 1.1e-9 + 1.5e-9 * np.arange(6)
    o2 = differential(t, closing - 0.44e-9, closing + 0.06e-9)
    return t, o1, o2, differential(t, mod_rises, mod_falls)


def test_mod_window_closes_on_the_last_clock_rise_before_each_output_fall():
    t, o1, o2, mi2 = mod_record([2.3e-9, 5.2e-9], [2.75e-9, 6.1e-9])
    setup, hold = divider.mod_window(t, o1, o2, mi2)
    assert setup == pytest.approx(0.3e-9, abs=2e-12)     # 2.6 - 2.3 against 5.6 - 5.2 ns
    assert hold == pytest.approx(0.15e-9, abs=2e-12)     # 2.75 - 2.6 against 6.1 - 5.6 ns


def test_mod_window_refuses_a_pulse_across_two_closing_edges():
    t, o1, o2, mi2 = mod_record([2.3e-9], [4.3e-9])
    with pytest.raises(measure.MeasureError):
        divider.mod_window(t, o1, o2, mi2)


def test_mod_window_refuses_an_output_that_never_falls():
    t, o1, _, mi2 = mod_record([2.3e-9], [2.75e-9])
    with pytest.raises(measure.MeasureError):
        divider.mod_window(t, o1, np.full_like(t, 0.3), mi2)
