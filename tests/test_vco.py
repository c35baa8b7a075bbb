# ==============================================================================
# test_vco.py: oscillator bench stimulus and level reading
# ==============================================================================

import numpy as np
import pytest

from benches import vco


# ---- stimulus ---------------------------------------------------------------

def test_pwl_holds_each_value_until_the_next_start():
    text = vco.pwl([(0.0, 0.35), (5e-9, 0.85), (9e-9, 0.85), (12e-9, 0.35)], 1e-10)
    numbers = [float(x) for x in text[4:-1].split()]
    times, values = numbers[0::2], numbers[1::2]
    assert times == pytest.approx([0, 5e-9, 5.1e-9, 12e-9, 12.1e-9])
    assert values == pytest.approx([0.35, 0.35, 0.85, 0.85, 0.35])


def test_pwl_of_a_constant_is_one_point():
    assert vco.pwl([(0.0, 1.2), (3e-9, 1.2)], 5e-11) == "pwl(0 1.2)"


def test_order_visits_every_band_one_bit_a_step():
    assert sorted(vco.ORDER) == list(range(vco.BANDS))
    assert vco.ORDER[0] == 16 and vco.ORDER[-1] == 0
    for before, after in zip(vco.ORDER, vco.ORDER[1:]):
        assert bin(before ^ after).count("1") == 1
    bit4 = [(b, a) for b, a in zip(vco.ORDER, vco.ORDER[1:]) if (b ^ a) == 16]
    assert bit4 == [(24, 8)]


def test_dwell_follows_the_bit_and_its_direction():
    assert vco.dwell(16, 17) == vco.OUT[0]
    assert vco.dwell(17, 16) == vco.IN[0]
    assert vco.dwell(20, 28) == vco.OUT[3]
    assert vco.dwell(28, 20) == vco.IN[3]
    assert vco.dwell(24, 8) == vco.IN[4]
    assert all(out > unit_in for out, unit_in in zip(vco.OUT, vco.IN))


def test_schedule_starts_after_the_start_up_and_ends_after_the_tail():
    levels, stop = vco.schedule()
    assert [band for band, _ in levels] == vco.ORDER
    assert levels[0][1] == 0.0 and levels[1][1] == pytest.approx(vco.START)
    assert levels[2][1] - levels[1][1] == pytest.approx(vco.OUT[0])
    assert stop == pytest.approx(levels[-1][1] + vco.dwell(vco.ORDER[-2], vco.ORDER[-1]) + vco.TAIL)


def test_stimulus_bits_follow_the_band():
    bits = vco.stimulus({"vdd": 1.2})
    levels, _ = vco.schedule()
    assert bits[4].startswith("vb4 b4s 0 pwl(0 1.2 ")
    assert bits[0].startswith("vb0 b0s 0 pwl(0 0 ")
    t_8 = next(t0 for band, t0 in levels if band == 8)
    numbers = [float(x) for x in bits[4].split("pwl(")[1][:-1].split()]
    assert numbers[2] == pytest.approx(t_8) and numbers[3] == pytest.approx(1.2)
    assert numbers[5] == pytest.approx(0.0)


# ---- level reading ----------------------------------------------------------

def test_departure_of_a_falling_and_a_rising_gate():
    t = np.arange(0, 10e-9, 1e-12)
    falling = np.where(t < 3e-9, 3.3, np.maximum(0.0, 3.3 - (t - 3e-9) * 3.3e9))
    rising = 3.3 - falling
    assert vco.departure(t, falling, 2e-9, 3.3) == pytest.approx(3.1e-9, abs=2e-12)
    assert vco.departure(t, rising, 2e-9, 3.3) == pytest.approx(3.1e-9, abs=2e-12)


def test_departure_fails_when_the_gate_never_moves():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(vco.spicerun.BenchError):
        vco.departure(t, np.full_like(t, 3.3), 2e-9, 3.3)


def tank(levels, frequencies, stop, step=2e-12):
    """A tank voltage at frequencies[k] from levels[k] on."""
    t = np.arange(0, stop, step)
    f = np.zeros_like(t)
    for (_, t0), value in zip(levels, frequencies):
        f[t >= t0] = value
    return t, np.sin(2 * np.pi * np.cumsum(f) * step)


def test_level_table_reads_each_level_at_its_end():
    levels = [(16, 0.0), (17, 4e-9), (19, 8e-9)]
    frequencies = [3.10e9, 3.12e9, 3.16e9]
    t, v = tank(levels, frequencies, 12e-9)
    edges = vco.crossings(t, v)
    ends = [(16, 0.0, 0.0, 4e-9), (17, 4e-9, 4.3e-9, 8e-9), (19, 8e-9, 8.3e-9, 12e-9)]
    found = vco.level_table(edges, ends)
    assert [row[0] for row in found] == [16, 17, 19]
    assert [row[4] for row in found] == pytest.approx(frequencies, rel=3e-4)
    assert [row[2] for row in found] == [0.0, 4.3e-9, 8.3e-9]
    assert max(row[5] for row in found) < 0.1 * vco.SETTLED


def test_level_table_reads_whole_cycles_of_the_level_only():
    # the level's first half runs 40 MHz low: a read of more than its last READ cycles
    # before 4 ns, or of fewer, would not give 3.12 GHz
    t, v = tank([(16, 0.0), (17, 2.6e-9)], [3.08e9, 3.12e9], 4e-9)
    edges = vco.crossings(t, v)
    band, _, _, _, f, spread = vco.level_table(edges, [(17, 2.6e-9, 2.7e-9, 4e-9)])[0]
    assert f == pytest.approx(3.12e9, rel=1e-4)
    assert spread < 0.1 * vco.SETTLED


def test_level_table_fails_a_read_across_the_next_step():
    levels = [(16, 0.0), (17, 4e-9)]
    t, v = tank(levels, [3.10e9, 3.13e9], 8e-9)
    edges = vco.crossings(t, v)
    assert vco.level_table(edges, [(16, 0.0, 0.0, 4.0e-9)])[0][4] == pytest.approx(3.10e9, rel=3e-4)
    with pytest.raises(vco.spicerun.BenchError, match="band 16: not settled"):
        vco.level_table(edges, [(16, 0.0, 0.0, 4.6e-9)])


def creeping(rate, stop=6e-9, step=2e-12, f0=3.10e9):
    """A tank whose frequency rises by `rate` Hz a second from f0."""
    t = np.arange(0, stop, step)
    return t, np.sin(2 * np.pi * np.cumsum(f0 + rate * t) * step)


def test_level_table_passes_a_slow_creep_and_fails_a_fast_one():
    # three cycles of 3.1 GHz span about 0.65 ns between the first and last cycle's middles
    t, v = creeping(0.5 * vco.SETTLED / 1e-9)
    read = vco.level_table(vco.crossings(t, v), [(5, 0.0, 0.0, 6e-9)])[0]
    assert read[5] == pytest.approx(0.5 * vco.SETTLED * 0.645e-9 / 1e-9, rel=0.1)
    t, v = creeping(2.0 * vco.SETTLED / 1e-9)
    with pytest.raises(vco.spicerun.BenchError, match="band 5: not settled"):
        vco.level_table(vco.crossings(t, v), [(5, 0.0, 0.0, 6e-9)])


def test_level_table_fails_on_a_stopped_tank():
    t = np.arange(0, 12e-9, 2e-12)
    v = np.where(t < 5e-9, np.sin(2 * np.pi * 3e9 * t), 0.0)
    edges = vco.crossings(t, v)
    with pytest.raises(vco.spicerun.BenchError):
        vco.level_table(edges, [(16, 0.0, 0.0, 4.5e-9), (17, 6e-9, 6.3e-9, 12e-9)])


def test_level_table_fails_when_fewer_than_read_cycles_follow_the_start():
    t, v = tank([(16, 0.0), (17, 4e-9)], [3.10e9, 3.13e9], 8e-9)
    edges = vco.crossings(t, v)
    with pytest.raises(vco.spicerun.BenchError, match="fewer than"):
        vco.level_table(edges, [(17, 7.2e-9, 7.2e-9, 8e-9)])


@pytest.mark.parametrize("garble", ["nan", "reversed", "repeated"])
def test_level_table_refuses_garbled_crossings(garble):
    t, v = tank([(16, 0.0)], [3.10e9], 4e-9)
    edges = vco.crossings(t, v)
    if garble == "nan":
        edges[5] = np.nan
    elif garble == "reversed":
        edges = edges[::-1]
    else:
        edges[5] = edges[4]
    with pytest.raises(vco.spicerun.BenchError):
        vco.level_table(edges, [(16, 0.0, 0.0, 4e-9)])


def test_level_table_fails_when_the_read_begins_before_the_switch_moved():
    levels = [(16, 0.0), (17, 4e-9)]
    t, v = tank(levels, [3.10e9, 3.13e9], 8e-9)
    edges = vco.crossings(t, v)
    assert vco.level_table(edges, [(17, 4e-9, 6.5e-9, 8e-9)])[0][4] == pytest.approx(3.13e9, rel=3e-4)
    with pytest.raises(vco.spicerun.BenchError, match="after its read began"):
        vco.level_table(edges, [(17, 4e-9, 7.0e-9, 8e-9)])


def test_levels_end_where_the_next_step_moves_its_gate():
    levels, stop = vco.schedule()
    t = np.arange(0, stop, 1e-12)
    data = {}
    for k in range(5):
        # gate of bit k: vdd33 while the unit is in, 0.3 ns late, 0.2 ns edges
        gate = np.zeros_like(t)
        for band, t0 in levels:
            gate = np.where(t >= t0 + 0.3e-9, 3.3 * (1 - (band >> k & 1)), gate)
        data[f"v(xv.g{k})"] = np.convolve(gate, np.ones(200) / 200, mode="full")[:t.size]
    found = vco.levels_of(t, data, 3.3)
    assert [band for band, _, _, _ in found] == vco.ORDER
    assert found[0][2] == 0.0
    for (_, t0, switched, end), (_, t1) in zip(found[1:], levels[2:]):
        assert switched == pytest.approx(t0 + 0.4e-9, abs=2e-12)
        assert end == pytest.approx(t1 + 0.32e-9, abs=2e-12)
    assert found[-1][3] == pytest.approx(stop)


# ---- operating point ----------------------------------------------------------

def test_operating_guess_runs_an_identical_cell_deck_once(monkeypatch, tmp_path):
    decks = []
    level = {"outp": 2.9}

    def run(deck, where, name="run", minutes=30):
        decks.append(name)
        return f"outp = {level['outp']}\noutn = 2.9\nxv.tp = 3.3\n"

    def raw(path):
        return {"time": np.array([0.0, 3e-9]), "v(xc1.q)": np.array([0.0, 2.6]),
                "v(mop)": np.array([0.0, 3.1]), "i(vsup)": np.array([0.0, -1e-3])}

    monkeypatch.setattr(vco, "POWERED", {})
    monkeypatch.setattr(vco.spicerun, "run", run)
    monkeypatch.setattr(vco.spicerun, "raw", raw)
    monkeypatch.setattr(vco.spicerun, "includes", lambda *levels: "* includes")
    c = {"name": "tt", "vdd": 1.2, "vdd33": 3.3}

    low = vco.operating_guess(c, tmp_path, 16, vco.V_LOW)
    high = vco.operating_guess(c, tmp_path, 16, vco.V_HIGH)
    assert decks == ["guess_vco", "guess_cell", "guess_vco"]
    assert low == high and ".ic v(mop)=3.1 v(xc1.q)=2.6" in low

    level["outp"] = 2.8
    vco.operating_guess(c, tmp_path, 16, vco.V_HIGH)
    assert decks[-2:] == ["guess_vco", "guess_cell"]
