# ==============================================================================
# test_cells.py: measurements of the cml23 and lvlshift benches
# ==============================================================================

import numpy as np
import pytest

from benches import measure
from benches.cml23 import wrong_cycles
from benches.lvlshift import mod_delay

VDD = 1.2


# ---- cml23: wrong cycles ---------------------------------------------------------

def test_alternation_is_right():
    counts = [2, 3] * 12
    assert wrong_cycles(counts, np.zeros(24), 24) == 0
    assert wrong_cycles([3, 2] * 12, np.zeros(24), 24) == 0


def test_program_ignored_reads_every_repeat():
    assert wrong_cycles([2] * 24, np.zeros(24), 24) == 23
    assert wrong_cycles([3] * 24, np.zeros(24), 24) == 23


def test_one_lost_cycle_is_one_error():
    counts = [2, 3, 2, 5, 2, 3, 2, 3]
    assert wrong_cycles(counts, np.zeros(8), 8) == 1


def test_a_missed_swallow_is_one_error():
    counts = [2, 3, 2, 2, 3, 2, 3, 2]
    assert wrong_cycles(counts, np.zeros(8), 8) == 1


def test_off_grid_cycle_is_an_error():
    distance = np.zeros(8)
    distance[4] = 0.3
    assert wrong_cycles([2, 3] * 4, distance, 8) == 1


def test_missing_cycles_count():
    assert wrong_cycles([2, 3] * 5, np.zeros(10), 24) == 14
    assert wrong_cycles([], [], 24) == 24


def test_garbled_counts_fail():
    with pytest.raises(measure.MeasureError):
        wrong_cycles([2, 3, 2], np.zeros(2), 3)


# ---- lvlshift: mod delay ---------------------------------------------------------

def waveforms(rise_delay, fall_delay, edges=((5e-9, 6.143e-9), (9.3e-9, 10.443e-9),
                                              (13.6e-9, 14.743e-9))):
    """mo_cmos with 40 ps edges, and a differential mod in of +-0.3 V answering each edge
    after its own delay with a 30 ps edge."""
    t = np.arange(0, 17e-9, 1e-12)
    mo = np.zeros_like(t)
    mi = np.full_like(t, -0.3)
    for up, down in edges:
        mo += VDD * (np.clip((t - up) / 40e-12 + 0.5, 0, 1) - np.clip((t - down) / 40e-12 + 0.5, 0, 1))
        mi += 0.6 * (np.clip((t - up - rise_delay) / 30e-12 + 0.5, 0, 1)
                     - np.clip((t - down - fall_delay) / 30e-12 + 0.5, 0, 1))
    return t, mo, mi


@pytest.mark.parametrize("rise, fall", [(80e-12, 120e-12), (120e-12, 80e-12)])
def test_delay_is_the_larger_edge(rise, fall):
    t, mo, mi = waveforms(rise, fall)
    assert mod_delay(t, mo, mi, VDD, 4e-9) == pytest.approx(120e-12, abs=2e-12)


def test_delay_known_answer():
    t, mo, mi = waveforms(60e-12, 60e-12)
    assert mod_delay(t, mo, mi, VDD, 4e-9) == pytest.approx(60e-12, abs=2e-12)


def test_inverted_mod_in_fails():
    t, mo, mi = waveforms(60e-12, 60e-12)
    with pytest.raises(measure.MeasureError):
        mod_delay(t, mo, -mi, VDD, 4e-9)


def test_early_glitch_reads_late():
    t, mo, mi = waveforms(60e-12, 60e-12)
    glitch = (t > 5.01e-9) & (t < 5.02e-9)
    mi[glitch] = 0.1
    stuck = (t >= 5.02e-9) & (t < 5.2e-9)
    mi[stuck] = -0.3
    assert mod_delay(t, mo, mi, VDD, 4e-9) == pytest.approx(200e-12, abs=2e-12)


def test_stuck_mod_in_fails():
    t, mo, _ = waveforms(60e-12, 60e-12)
    with pytest.raises(measure.MeasureError):
        mod_delay(t, mo, np.full_like(t, -0.3), VDD, 4e-9)


def test_too_few_mod_edges_fail():
    t, mo, mi = waveforms(60e-12, 60e-12, edges=((5e-9, 6.143e-9),))
    with pytest.raises(measure.MeasureError):
        mod_delay(t, mo, mi, VDD, 4e-9)
