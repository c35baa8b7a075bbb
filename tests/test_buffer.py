# ==============================================================================
# test_buffer.py: buffer band search, power-up start time
# ==============================================================================

import os
import subprocess

import numpy as np
import pytest

from benches import buffer, measure, spicerun

TARGET = buffer.F_CENTRE


# ---- nearest band from the bands read ------------------------------------------

def test_nearest_band_between_two_neighbours():
    asked = {16: 3.0884e9, 18: 3.1287e9, 17: 3.1100e9}
    assert buffer.nearest_band(asked, TARGET) == 18


def test_nearest_band_picks_the_nearer_side_both_ways():
    assert buffer.nearest_band({20: 3.120e9, 21: 3.140e9}, TARGET) == 20
    assert buffer.nearest_band({20: 3.110e9, 21: 3.130e9}, TARGET) == 21


def test_nearest_band_takes_the_lower_of_two_equally_near():
    assert buffer.nearest_band({20: 3.115e9, 21: 3.135e9}, TARGET) == 20


def test_nearest_band_at_either_end():
    assert buffer.nearest_band({0: 3.15e9, 16: 3.5e9}, TARGET) == 0
    assert buffer.nearest_band({16: 2.7e9, 31: 3.0e9}, TARGET) == 31


@pytest.mark.parametrize("asked", [
    {},                                     # nothing read
    {16: 3.10e9, 18: 3.14e9},               # band 17 unread between the sides
    {16: 3.10e9, 17: 3.12e9},               # nothing read above, band 17 not the last
    {15: 3.13e9, 16: 3.15e9},               # nothing read below, band 15 not the first
    {17: 3.13e9, 18: 3.12e9},               # reads fall with the band
    {17: 3.12e9, 18: float("nan")},         # a read with no value
    {31: 3.10e9, 32: 3.13e9},               # a band that does not exist
])
def test_nearest_band_refuses_reads_that_prove_nothing(asked):
    with pytest.raises(buffer.MeasureError):
        buffer.nearest_band(asked, TARGET)


# ---- search record in the log -------------------------------------------------

LOG = """No. of Data Rows : 818
s_first             =  3.269042e-09
search band 16 f 3.08838E+09
search band 18 f 3.12497E+09
search band 19 f 3.14375E+09
search chosen 18
"""


def test_search_record_reads_the_bands_and_the_choice():
    asked, chosen = buffer.search_record(LOG)
    assert asked == {16: pytest.approx(3.08838e9), 18: pytest.approx(3.12497e9), 19: pytest.approx(3.14375e9)}
    assert chosen == 18


@pytest.mark.parametrize("log", [
    LOG.replace("3.12497E+09", ""),                          # meas gave no value
    LOG.replace("band 19 f", "band 19 g"),                   # garbled
    LOG.replace("search chosen 18\n", ""),                  # cut before the choice
    LOG.replace("band 19", "band 18"),                       # one band read twice
    LOG + "search chosen 19\n",                             # two choices
    LOG.replace("search chosen 18", "search stopped after 10 runs"),
    "No. of Data Rows : 818\n",                             # no search at all
])
def test_search_record_refuses_a_garbled_or_short_log(log):
    with pytest.raises(buffer.MeasureError):
        buffer.search_record(log)


# ---- early read ---------------------------------------------------------------

def test_early_read_takes_the_cycles_after_the_search_start():
    t = np.arange(0, buffer.SEARCH_FROM + 4e-9, 2e-12)
    f = np.where(t < buffer.SEARCH_FROM + 1.5e-9, 3.10e9, 3.20e9)
    v = np.sin(2 * np.pi * np.cumsum(f) * 2e-12)
    assert buffer.early_read(t, v) == pytest.approx(3.10e9, rel=2e-4)


def test_early_read_refuses_a_record_that_ends_too_soon():
    t = np.arange(0, buffer.SEARCH_FROM + 0.8e-9, 2e-12)
    with pytest.raises(buffer.MeasureError):
        buffer.early_read(t, np.sin(2 * np.pi * 3.1e9 * t))


# ---- search in ngspice on a made-up oscillator ----------------------------------

def toy_band(band, f_first, rate):
    """A made-up oscillator's frequency: 1/f^2 falls `rate` of band 0's value a band."""
    return f_first / np.sqrt(1 - rate * band)


def toy_deck(f_first, rate, vdd=1.2):
    """Band inputs named as in the bench, and a sine pair at toy_band of their code."""
    sources = "\n".join(f"vd_b{k} d_b{k} 0 dc {vdd if 16 >> k & 1 else 0}" for k in range(5))
    code = " + ".join(f"{2 ** k} * v(d_b{k})" for k in range(5))
    return f"""* band search on a made-up oscillator
{sources}
bf f 0 v = {f_first:.6e} / sqrt(1 - {rate} * ({code}) / {vdd})
bp outp 0 v = 0.3 * sin(6.283185307179586 * v(f) * time)
bn outn 0 v = -v(outp)
.control
set filetype=binary
{buffer.search_control(vdd, buffer.START + buffer.WINDOW, "v(outp) v(outn)")}
.endc
.end
"""


@pytest.mark.parametrize("f_first, rate, kept", [
    (2.80e9, buffer.BAND_RATE, True),   # a bank of the bench's own rate: band 17
    (2.70e9, 0.0150, False),            # steeper bank: the guess lands past band 17
    (2.95e9, 0.0090, True),             # shallower bank: four bands down from 16
    (3.20e9, 0.0120, False),            # every band above the centre: band 0
    (2.50e9, 0.0100, False),            # every band below: band 31
])
def test_search_in_ngspice_finds_the_nearest_band(tmp_path, f_first, rate, kept):
    (tmp_path / "toy.sp").write_text(toy_deck(f_first, rate))
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "Error" not in log, log
    asked, chosen = buffer.search_record(log)
    truth = [toy_band(b, f_first, rate) for b in range(buffer.BANDS)]
    expected = int(np.argmin(np.abs(np.array(truth) - TARGET)))
    assert chosen == expected
    assert buffer.nearest_band(asked, TARGET) == expected
    for band, f in asked.items():
        assert f == pytest.approx(truth[band], rel=2e-4)
    assert len(asked) <= 5

    # the record: the kept search run or a run of its own, in the chosen band either way
    source = "its search run" if kept else "a run of its own"
    assert f"record band {expected} from {source}" in log
    d = spicerun.raw(tmp_path / "buffer.raw")
    assert d["time"][-1] == pytest.approx(buffer.START + buffer.WINDOW)
    f_record = measure.frequency(d["time"], d["v(outp)"] - d["v(outn)"], buffer.START, d["time"][-1])
    assert f_record == pytest.approx(truth[expected], rel=2e-4)


def test_search_in_ngspice_stops_at_its_run_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(buffer, "SEARCH_RUNS", 1)
    (tmp_path / "toy.sp").write_text(toy_deck(2.95e9, 0.0090))
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    log = done.stdout + done.stderr
    assert "search stopped after 1 runs" in log and "search chosen -1" in log
    with pytest.raises(buffer.MeasureError, match="stopped"):
        buffer.search_record(log)


# ---- start time -----------------------------------------------------------------


def growing_sine(t_on, t_full, t_end, f=1e9, steps=40):
    t = np.arange(0, t_end + 0.5 / f / steps, 1 / f / steps)
    envelope = np.clip((t - t_on) / (t_full - t_on), 0, 1)
    return t, envelope * np.sin(2 * np.pi * f * t)


def test_start_time_of_a_linear_envelope():
    t, v = growing_sine(10e-9, 110e-9, 150e-9)
    got = measure.start_time(t, v, 10e-9, 120e-9, 150e-9)
    assert got == pytest.approx(90e-9, abs=1e-9)


def test_start_time_follows_the_share():
    t, v = growing_sine(10e-9, 110e-9, 150e-9)
    assert measure.start_time(t, v, 10e-9, 120e-9, 150e-9, share=0.5) == pytest.approx(50e-9, abs=1e-9)


def test_start_time_ignores_what_comes_before_the_enable():
    t, v = growing_sine(40e-9, 140e-9, 180e-9)
    v = np.where(t < 20e-9, 5.0, v)
    assert measure.start_time(t, v, 40e-9, 150e-9, 180e-9) == pytest.approx(90e-9, abs=1e-9)


def test_start_time_of_a_current_step():
    t = np.linspace(0, 100e-9, 1001)
    i = np.where(t >= 30e-9, -50e-6, 0.0)
    assert measure.start_time(t, i, 10e-9, 80e-9, 100e-9) == pytest.approx(20e-9, abs=0.2e-9)


def test_start_time_refuses_a_truncated_record():
    t, v = growing_sine(10e-9, 110e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.start_time(t, v, 10e-9, 120e-9, 150e-9)


def test_start_time_refuses_a_dead_signal():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.start_time(t, np.zeros_like(t), 10e-9, 80e-9, 100e-9)


def test_start_time_refuses_a_missing_value():
    t, v = growing_sine(10e-9, 110e-9, 150e-9)
    v[-5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.start_time(t, v, 10e-9, 120e-9, 150e-9)
