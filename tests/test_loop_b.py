# ==============================================================================
# test_loop_b.py: run B's measurements on synthetic records
# ==============================================================================

import numpy as np
import pytest

from benches import loop_b
from benches.cosim import build as cosim
from benches.measure import MeasureError

TREF   = 8e-9
CODE   = 14
IREF   = 50e-6
ICP    = (CODE + 1) * IREF / 4
C1     = 5e-12
C2     = 150e-12
R3     = 8e3
WINDOW = (loop_b.RATIO_MIN, loop_b.RATIO_MAX)


# ---- correction ratio ----------------------------------------------------------

PHASE = np.array([2.1, 1.4, 2.9, 0.9, 2.5, 1.7, 3.1, 1.2, 2.0, 2.6]) * 1e-9


def pump_cycles(gain=1.0, sign=1.0, drift=0.0, trend=0.0):
    """Ten cycles of lead time and the net charge a pump of gain x its design current gives:
    up for the lead, a quarter-current bleed for the whole period, a fixed injection, and a
    charge drift (C a cycle). trend adds a lead time rising with the cycle index (s a cycle)."""
    index = np.arange(PHASE.size)
    phase = PHASE + trend * index
    charge = sign * gain * ICP * phase - ICP / 4 * TREF + 3e-15 + drift * index
    return phase, charge


def test_ratio_is_one_for_the_design_current():
    phase, charge = pump_cycles()
    assert loop_b.correction_ratio(phase, charge, CODE, IREF) == pytest.approx(1.0, abs=1e-9)


def test_ratio_is_one_under_a_drift_that_follows_the_lead_times():
    phase, charge = pump_cycles(drift=-12e-15, trend=0.12e-9)
    assert np.corrcoef(phase, np.arange(phase.size))[0, 1] > 0.5
    assert loop_b.correction_ratio(phase, charge, CODE, IREF) == pytest.approx(1.0, abs=0.01)
    fit = loop_b.correction_fit(phase, charge, CODE, IREF)
    assert fit["drift"] == pytest.approx(-12e-15, rel=1e-6, abs=0)


def test_ratio_fails_the_window_for_a_wrong_sign():
    phase, charge = pump_cycles(sign=-1.0)
    ratio = loop_b.correction_ratio(phase, charge, CODE, IREF)
    assert ratio == pytest.approx(-1.0, abs=1e-9)
    assert not WINDOW[0] <= ratio <= WINDOW[1]


def test_ratio_fails_the_window_for_twice_the_current():
    phase, charge = pump_cycles(gain=2.0)
    ratio = loop_b.correction_ratio(phase, charge, CODE, IREF)
    assert ratio == pytest.approx(2.0, abs=1e-9)
    assert not WINDOW[0] <= ratio <= WINDOW[1]


def test_ratio_scales_with_the_code():
    phase, charge = pump_cycles()
    assert loop_b.correction_ratio(phase, charge, 2 * CODE + 1, IREF) == pytest.approx(0.5, abs=1e-9)


def test_residual_over_its_bound_fails():
    phase, charge = pump_cycles()
    bound = loop_b.correction_fit(phase, charge, CODE, IREF)["bound"]
    wobble = np.array([1, -1, -1, 1, 1, -1, 1, -1, -1, 1], float)
    small = loop_b.correction_fit(phase, charge + 0.5 * bound * wobble, CODE, IREF)
    assert 0 < small["rms"] < small["bound"]
    loop_b.correction_ratio(phase, charge + 0.5 * bound * wobble, CODE, IREF)
    large = loop_b.correction_fit(phase, charge + 1.5 * bound * wobble, CODE, IREF)
    assert large["rms"] > large["bound"]
    with pytest.raises(MeasureError):
        loop_b.correction_ratio(phase, charge + 1.5 * bound * wobble, CODE, IREF)


def test_residual_bound_is_the_slope_error_stated():
    """Ten cycles, three parameters: a slope error of 8 % of the design current allows an rms
    residual of 0.08 x ICP x the phases' rms spread x sqrt(7), a little less where the phases
    follow the cycle index."""
    phase, charge = pump_cycles()
    bound = loop_b.correction_fit(phase, charge, CODE, IREF)["bound"]
    plain = 0.08 * ICP * np.std(PHASE) * np.sqrt(7)
    assert 0.95 * plain < bound <= plain


@pytest.mark.parametrize("bad", ["short", "nan", "flat", "iref", "code", "linear"])
def test_ratio_refuses_a_garbled_record(bad):
    phase, charge = pump_cycles()
    iref, code = IREF, CODE
    if bad == "short":
        charge = charge[:-1]
    elif bad == "nan":
        charge = charge.copy()
        charge[4] = np.nan
    elif bad == "flat":
        phase = np.full_like(phase, 2e-9)
    elif bad == "iref":
        iref = 0.0
    elif bad == "code":
        code = 64
    else:
        phase = 1e-9 + 0.1e-9 * np.arange(phase.size)
    with pytest.raises(MeasureError):
        loop_b.correction_ratio(phase, charge, code, iref)


# ---- predicted lock offset ----------------------------------------------------------

def test_lock_offset_balances_the_charge():
    values = {"up": 187.5e-6, "down": 195e-6, "bleed": 47e-6}
    up_extra, down_width = 0.49e-9, 0.50e-9
    lead = loop_b.lock_offset(values, up_extra, down_width)
    charge = values["up"] * (lead + up_extra) - values["down"] * down_width - values["bleed"] * TREF
    assert charge == pytest.approx(0.0, abs=1e-20)
    assert lead == pytest.approx(2.04e-9, abs=0.02e-9)


def test_lock_offset_refuses_a_pump_without_bleed_balance():
    with pytest.raises(loop_b.sr.BenchError):
        loop_b.lock_offset({"up": 187.5e-6, "down": 187.5e-6, "bleed": 200e-6}, 0.5e-9, 0.5e-9)


# ---- charge from the filter's nodes ---------------------------------------------

def filter_record():
    """vc2 ramps, vctrl rides above it with a ripple, vc3 draws a steady 2 uA through R3 from
    vg, which sits 5 mV under vctrl."""
    t = np.linspace(0, 80e-9, 80001)
    vc2 = 0.6 + 1e-3 * t / 80e-9
    vctrl = vc2 + 0.02 * np.sin(2 * np.pi * t / TREF) ** 2
    vg = vctrl - 5e-3
    vc3 = vg - 2e-6 * R3
    return t, vctrl, vg, vc2, vc3


def test_charges_add_each_capacitor_and_r3():
    t, vctrl, vg, vc2, vc3 = filter_record()
    samples = np.array([4e-9, 12e-9, 20e-9, 28e-9])
    got = loop_b.cycle_charges(t, vctrl, vg, vc2, vc3, samples, C1, C2, R3)
    v1, v2 = np.interp(samples, t, vctrl), np.interp(samples, t, vc2)
    want = C1 * np.diff(v1) + C2 * np.diff(v2) + 2e-6 * np.diff(samples)
    assert got == pytest.approx(want, rel=1e-6)
    assert C2 * np.diff(v2)[0] == pytest.approx(15e-15, rel=1e-6, abs=0)


def test_charges_refuse_a_truncated_record():
    t, vctrl, vg, vc2, vc3 = filter_record()
    with pytest.raises(MeasureError):
        loop_b.cycle_charges(t, vctrl, vg, vc2, vc3, np.array([4e-9, 90e-9]), C1, C2, R3)
    with pytest.raises(MeasureError):
        loop_b.cycle_charges(t, vctrl, vg[:-10], vc2, vc3, np.array([4e-9, 12e-9]), C1, C2, R3)
    with pytest.raises(MeasureError):
        bad = vc3.copy()
        bad[100] = np.inf
        loop_b.cycle_charges(t, vctrl, vg, vc2, bad, np.array([4e-9, 12e-9]), C1, C2, R3)


# ---- VCO cycles against the commanded moduli ----------------------------------------

def divider_record(moduli, extra_in=None):
    """VCO edges every 0.32 ns and the divider's edges after the given counts; extra_in adds
    one VCO cycle to that output cycle (a divider counting one extra)."""
    tvco = 0.32e-9
    counts = list(moduli)
    if extra_in is not None:
        counts[extra_in] += 1
    div = 1e-9 + tvco * np.concatenate(([0], np.cumsum(counts))) + 0.05e-9
    vco = 1e-9 + tvco * np.arange(sum(counts) + 3) - 0.5 * tvco
    return vco, div


def test_counts_match_the_moduli():
    moduli = [25, 24, 27, 19, 33, 25, 22, 30, 25, 26]
    vco, div = divider_record(moduli)
    assert loop_b.count_errors(vco, div, moduli) == 0


def test_one_extra_edge_is_one_error():
    moduli = [25, 24, 27, 19, 33, 25, 22, 30, 25, 26]
    vco, div = divider_record(moduli, extra_in=4)
    assert loop_b.count_errors(vco, div, moduli) == 1


def test_counts_refuse_a_truncated_record():
    moduli = [25, 24, 27, 19, 33]
    vco, div = divider_record(moduli)
    with pytest.raises(MeasureError):
        loop_b.count_errors(vco, div, moduli[:-1])
    with pytest.raises(MeasureError):
        loop_b.count_errors(vco[: len(vco) // 2], div, moduli)


def test_moduli_read_from_bits():
    t = np.array([0.0, 1e-9, 2e-9])
    value = 0b101011
    bits = [np.full(3, 1.2 if value >> k & 1 else 0.0) for k in range(6)]
    assert list(loop_b.held_moduli(t, bits, np.array([0.5e-9]), 1.2)) == [value]
    bits[2] = np.array([0.0, 0.6, 0.6])
    with pytest.raises(MeasureError):
        loop_b.held_moduli(t, bits, np.array([1.5e-9]), 1.2)


# ---- the MASH's phase residue ---------------------------------------------------------

def test_residue_is_the_locked_divider_phase():
    word, nint, cycles = 3172232, 25, 400
    ratio = nint + word / 2**24
    tvco = TREF / ratio
    n = cycles + 40
    m = cosim.model(word, nint, n + 1)
    # edge n + 1 follows edge n by m[n - 1] VCO periods; reference edges every TREF
    edges = np.zeros(n + 1)
    for k in range(2, n + 1):
        edges[k] = edges[k - 1] + m[k - 2] * tvco
    edges[1] = edges[2] - TREF
    edges[0] = edges[1] - TREF
    lead = edges - TREF * np.arange(n + 1)
    mean = lead[2:cycles + 1].mean()
    got = loop_b.residue(word, nint, cycles + 5, 10, cycles) * tvco
    assert got == pytest.approx(lead[cycles + 5:cycles + 15] - mean, abs=1e-15)
    assert np.ptp(got) > 0.3e-9


def test_mash_start_spans_the_wanted_time_at_every_first_edge():
    word, nint = 3172232, 25
    tvco = TREF / (nint + word / 2**24)
    count = loop_b.mash_start(word, nint)
    assert count >= loop_b.MASH_FROM
    for k in loop_b.FIRST_EDGES:
        assert np.ptp(loop_b.residue(word, nint, count + 1 + k, 10, count)) * tvco >= loop_b.SPAN_WANTED
    earlier = [min(np.ptp(loop_b.residue(word, nint, c + 1 + k, 10, c)) * tvco for k in loop_b.FIRST_EDGES)
               for c in range(loop_b.MASH_FROM, count)]
    assert all(e < loop_b.SPAN_WANTED for e in earlier)


# ---- the reference's plan ---------------------------------------------------------------

def edges_every_cycle(first_lead, count=4, start=3.0e-9):
    """Pass-1 divider edges: one a reference cycle, the first `first_lead` after `start`."""
    return start + first_lead + np.arange(count) * TREF


def test_reference_starts_one_cycle_before_the_release():
    div = edges_every_cycle(2.0e-9)
    periodic, measured, margin = loop_b.plan_reference(div, 6, div[0] + 6 * TREF, 2.0e-9)
    assert measured == pytest.approx(51e-9)
    assert periodic == pytest.approx(3e-9)
    assert measured - loop_b.RELEASE == pytest.approx(periodic + TREF / 2)
    assert margin == pytest.approx(2.0e-9)


@pytest.mark.parametrize("after, fits", [(0.75e-9, False), (0.85e-9, True), (2.6e-9, True)])
def test_reference_keeps_the_release_margin(after, fits):
    """The first divider edge after the release, given past pass 1's end, must lie
    RELEASE_MIN and RELEASE_GUARD behind the reference edge that opens its cycle."""
    div = edges_every_cycle(2.0e-9, count=1)
    opening = 3e-9 + TREF
    if fits:
        plan = loop_b.plan_reference(div, 6, div[0] + 6 * TREF, 2.0e-9, opening + after)
        assert plan[2] == pytest.approx(after)
    else:
        with pytest.raises(loop_b.sr.BenchError):
            loop_b.plan_reference(div, 6, div[0] + 6 * TREF, 2.0e-9, opening + after)


def test_reference_refuses_a_plan_without_the_edge_after_the_release():
    div = edges_every_cycle(2.0e-9, count=1)
    with pytest.raises(loop_b.sr.BenchError):
        loop_b.plan_reference(div, 6, div[0] + 6 * TREF, 2.0e-9)


def test_reference_refuses_a_divider_edge_after_the_release():
    div = edges_every_cycle(2.0e-9)
    div[0] += 1.9e-9
    with pytest.raises(loop_b.sr.BenchError):
        loop_b.plan_reference(div, 6, div[1] + 5 * TREF, 2.0e-9)


def test_reference_refuses_edges_that_do_not_alternate():
    div = edges_every_cycle(2.0e-9)
    div[2] += TREF - 2.5e-9
    with pytest.raises(loop_b.sr.BenchError):
        loop_b.plan_reference(div, 6, div[0] + 6 * TREF, 2.0e-9)


def test_reference_refuses_a_release_before_the_first_edge():
    div = edges_every_cycle(2.0e-9)
    with pytest.raises(loop_b.sr.BenchError):
        loop_b.plan_reference(div, 5, div[0] + 5 * TREF, 2.0e-9)


def locked_pass_one(cycles, offset, count=2, first=6.7e-9):
    """Pass-1 edges of a divider locked at `offset` behind a periodic reference, the MASH
    from its start count `cycles`: (divider edges, oscillator edges)."""
    word, nint = 3172232, 25
    tvco = TREF / (nint + word / 2**24)
    lead = offset + loop_b.residue(word, nint, cycles + 1, count, cycles) * tvco
    div = first - lead[0] + TREF * np.arange(count) + lead
    return div, tvco * np.arange(int(div[-1] / tvco) + 40)


def test_release_cycle_skips_a_divider_edge_too_close_behind():
    """From start count 1053 the divider edge after the first candidate release lies
    0.63 ns ahead of the mean lead, the next one 0.90 ns behind it."""
    start = {"word": 3172232, "nint": 25, "mash_cycles": 1053, "offset_ns": 1.4}
    div, vco = locked_pass_one(1053, 1.4e-9)
    tvco = TREF / (25 + 3172232 / 2**24)
    after = loop_b.residue(3172232, 25, 1053 + 1, 3, 1053) * tvco + 1.4e-9
    assert after[1] < loop_b.RELEASE_MIN + loop_b.RELEASE_GUARD < after[2]
    first, _, (periodic, measured, margin) = loop_b.choose_cycles(div, vco, start)
    assert first == 7
    assert margin == pytest.approx(after[2], abs=2e-12)
    assert measured - periodic == pytest.approx(6 * TREF)


def test_release_cycle_refused_when_no_candidate_keeps_the_margin():
    """One pass-1 edge leaves one candidate: taken at a 2 ns lead, refused at 1.4 ns."""
    start = {"word": 3172232, "nint": 25, "mash_cycles": 1053, "offset_ns": 2.0}
    div, vco = locked_pass_one(1053, 2.0e-9, count=1)
    assert loop_b.choose_cycles(div, vco, start)[0] == 6
    start["offset_ns"] = 1.4
    div, vco = locked_pass_one(1053, 1.4e-9, count=1)
    with pytest.raises(loop_b.sr.BenchError):
        loop_b.choose_cycles(div, vco, start)


# ---- the release's margin ------------------------------------------------------------

REF_EDGES = 3e-9 + TREF * np.arange(8)
RELEASE   = REF_EDGES[1] + TREF / 2


def divider_after(first, count=4):
    """Divider edges one a reference cycle, the first after the release at `first`, and one
    before the release."""
    return np.concatenate(([REF_EDGES[1] + 2e-9], first + TREF * np.arange(count)))


def test_margin_is_the_time_behind_the_opening_reference_edge():
    div = divider_after(REF_EDGES[2] + 1.3e-9)
    assert loop_b.release_margin(REF_EDGES, div, RELEASE) == pytest.approx(1.3e-9, abs=1e-15)


def test_margin_reads_each_case_apart():
    near = loop_b.release_margin(REF_EDGES, divider_after(REF_EDGES[2] + 0.4e-9), RELEASE)
    far = loop_b.release_margin(REF_EDGES, divider_after(REF_EDGES[2] + 3.1e-9), RELEASE)
    assert near == pytest.approx(0.4e-9, abs=1e-15)
    assert far == pytest.approx(3.1e-9, abs=1e-15)
    assert near < loop_b.RELEASE_MIN <= far


def test_margin_takes_the_last_reference_edge_before_a_late_divider_edge():
    div = divider_after(REF_EDGES[3] + 0.9e-9)
    assert loop_b.release_margin(REF_EDGES, div, RELEASE) == pytest.approx(0.9e-9, abs=1e-15)


def test_leading_divider_edge_is_negative_and_fails():
    div = divider_after(REF_EDGES[2] - 0.5e-9)
    margin = loop_b.release_margin(REF_EDGES, div, RELEASE)
    assert margin == pytest.approx(-0.5e-9, abs=1e-15)
    assert margin < loop_b.RELEASE_MIN


def test_margin_refuses_a_truncated_record():
    div = divider_after(REF_EDGES[2] + 1.3e-9)
    with pytest.raises(MeasureError):
        loop_b.release_margin(REF_EDGES, div[:1], RELEASE)
    with pytest.raises(MeasureError):
        loop_b.release_margin(REF_EDGES[:2], div, RELEASE)
    leading = divider_after(REF_EDGES[2] - 0.5e-9)
    with pytest.raises(MeasureError):
        loop_b.release_margin(REF_EDGES[:2], leading, RELEASE)
    with pytest.raises(MeasureError):
        loop_b.release_margin(REF_EDGES, np.array([div[0], np.nan, div[2]]), RELEASE)


# ---- the operating point's temperature sweep ------------------------------------------

@pytest.mark.parametrize("temp, points", [(125, 15), (-40, 11), (27, 1), (30, 2)])
def test_temperature_sweep_ends_at_the_corner(temp, points):
    first, last, step = loop_b.temperature_steps(temp)
    swept = first + step * np.arange(points)
    assert first == 27 and last == temp
    assert swept[-1] == pytest.approx(temp)
    assert abs(step) <= loop_b.TEMP_STEP
    assert np.sign(step) == np.sign(temp - 27) or temp == 27
