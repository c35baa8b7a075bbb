# =============================================================================
# test_model.py: the loop model and its measurements
# =============================================================================

import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.special import erf

from benches.measure import MeasureError
from model import analysis, mash
from model.loop import Loop, LoopError

FREF  = 125e6
TREF  = 1 / FREF
WORD  = 3172232
NINT  = 25
RATIO = NINT + WORD / 2**24
CODE  = 14


# -----------------------------------------------------------------------------
# Synthetic parameters of the built loop
# -----------------------------------------------------------------------------

def loop_params(curvature=0.0, **changes):
    """Bands 20 MHz apart from 3.0 GHz at 0.6 V, 100 MHz/V there; pump (code + 1) x 12.5 uA
    flat, bleed a quarter of it; C1 5 pF, R2 6 kOhm, C2 112 pF, R3 8 kOhm, C3 1.2 pF."""
    levels = [0.35, 0.6, 0.85]
    table = [[3.0e9 + band * 20e6 + 100e6 * (v - 0.6) + curvature * (v - 0.6) ** 2
              for v in levels] for band in range(32)]
    unit = (CODE + 1) * 12.5e-6
    params = {
        "corner": "synthetic", "fref": FREF,
        "vco": {"levels": levels, "f": table},
        "tune_tau": 3.5e-9, "c_vctrl": 5e-12, "r2": 6e3, "c2": 112e-12, "r3": 8e3,
        "c3": {"v": [0.35, 0.6, 0.85], "c": [1.2e-12] * 3},
        "pump": {"code": CODE, "v": [0.3, 0.6, 0.9], "up": [unit] * 3, "dn": [unit] * 3,
                 "bleed": [unit / 4] * 3},
        "gain_sustained": 1.0, "gain_pulsed": 1.0, "gain_dip": {"depth": 0.0, "tau": 0.0},
        "icp_tau": 50e-9,
        "force": {"codes": [5, 30, 55], "level": [0.35, 0.6, 0.85]}, "force_r": 100.0,
        "pfd_reset": 150e-12, "div_delay": 0.5e-9, "fdiv_high": 2.5e-9, "iref": 50e-6,
    }
    params.update(changes)
    return params


def lock_voltage(loop, band, ratio):
    a, b, c = loop.vco_coeffs[band]
    roots = np.roots([a, b, c - ratio * FREF]) if a else np.array([(ratio * FREF - c) / b])
    roots = np.real(roots)
    return float(roots[np.argmin(np.abs(roots - 0.6))])


# -----------------------------------------------------------------------------
# Scripted controller: force, place the divider edge, release, follow the MASH
# -----------------------------------------------------------------------------

def cold_start(params, word, nint, band, forced, stop, ref_phase=0.0, on_ref=None):
    """Forced at the predicted lock voltage's vforce code with M = 24 until `forced`, then one
    count placing the divider edge Tref / 4 behind a reference edge, the release on the
    falling reference edge before it, and the MASH's moduli to `stop`."""
    ratio = nint + word / 2**24
    loop = Loop(params, 0.0, ref_phase)
    vf = int(round((lock_voltage(loop, band, ratio) - 0.30) / 0.010))
    loop.set(band=band, icp=CODE, vf=vf, force=True, bleed=False, pfd_rst=True, pre_en=True)
    moduli = iter(mash.m_sequence(word, nint, int(stop * FREF * 1.2) + 100))
    stage, release = "forced", None
    while loop.t < stop:
        when, kind = loop.peek()
        if stage == "placed" and when > release:
            loop.advance(release)
            loop.set(force=False, pfd_rst=False, bleed=True, pre_en=False)
            stage = "running"
            continue
        when, kind = loop.edge()
        if kind == "ref":
            if on_ref:
                on_ref(loop)
            continue
        if stage == "forced" and when > forced:
            frequency = loop.frequency(band, loop.x[3])[0]
            target = (math.floor((when + TREF / 2) / TREF - ref_phase) + 1 + ref_phase) * TREF
            release = target - TREF / 2
            loop.set_modulus(int(round((target + TREF / 4 - when) * frequency)))
            stage = "placed"
        elif stage == "running":
            loop.set_modulus(int(next(moduli)))
        else:
            loop.set_modulus(24)
    return loop, release


def run_edges(loop, stop, modulus=25):
    while loop.peek()[0] < stop:
        if loop.edge()[1] == "div":
            loop.set_modulus(modulus)
    loop.advance(stop)


# -----------------------------------------------------------------------------
# Exact advance
# -----------------------------------------------------------------------------

def test_filter_advance_matches_rc_decay():
    # R3 open: C1 and C2 share charge through R2 alone
    params = loop_params(r3=1e18)
    loop = Loop(params)
    loop.set(band=6, force=False, pfd_rst=True, bleed=False)
    loop.set_nodes(vctrl=0.8, vc2=0.5, vc3=0.6, vtune=0.6)
    c1, c2, r2 = 5e-12, 112e-12, 6e3
    final = (c1 * 0.8 + c2 * 0.5) / (c1 + c2)
    tau = r2 * c1 * c2 / (c1 + c2)
    for stop in (10e-9, 37e-9, 90e-9):
        run_edges(loop, stop)
        decay = math.exp(-stop / tau)
        assert loop.x[0] == pytest.approx(final + (0.8 - final) * decay, abs=1e-9)
        assert loop.x[1] == pytest.approx(final + (0.5 - final) * decay, abs=1e-9)


def test_bleed_removes_its_charge():
    loop = Loop(loop_params())
    loop.set(band=6, force=False, pfd_rst=True, bleed=True)
    run_edges(loop, 400e-9)
    charge = 5e-12 * loop.x[0] + 112e-12 * loop.x[1] + 1.2e-12 * loop.x[2]
    start = (5e-12 + 112e-12 + 1.2e-12) * 0.6
    assert start - charge == pytest.approx((CODE + 1) * 12.5e-6 / 4 * 400e-9, rel=1e-6, abs=0)


def test_pump_code_settles_with_its_time_constant():
    # the bleed follows the code: 15 units stepping to 30 with icp_tau 50 ns
    loop = Loop(loop_params())
    loop.set(band=6, icp=CODE, force=False, pfd_rst=True, bleed=True)
    loop.set(icp=29)
    run_edges(loop, 200e-9)
    charge = 5e-12 * loop.x[0] + 112e-12 * loop.x[1] + 1.2e-12 * loop.x[2]
    start = (5e-12 + 112e-12 + 1.2e-12) * 0.6
    units = 30 * 200e-9 - 15 * 50e-9 * (1 - math.exp(-200e-9 / 50e-9))
    assert start - charge == pytest.approx(12.5e-6 / 4 * units, rel=1e-6)


def test_forced_level_is_reached():
    loop = Loop(loop_params())
    loop.set(band=6, vf=55, force=True)
    run_edges(loop, 200e-9)
    # C2 through 100 Ohm: 11 ns, so 200 ns leaves nothing
    assert loop.x[0] == pytest.approx(0.85, abs=1e-6)
    assert loop.x[1] == pytest.approx(0.85, abs=1e-6)


def test_oscillator_phase_matches_integral():
    # vc3 held by an open R3; vtune relaxes from 0.45 V to 0.7 V with a 20 ns tuning pole
    params = loop_params(r3=1e18, tune_tau=20e-9)
    loop = Loop(params)
    loop.set(band=4, pfd_rst=True)
    loop.set_nodes(vctrl=0.7, vc2=0.7, vc3=0.7, vtune=0.45)
    stop = 60e-9
    run_edges(loop, stop)
    base = 3.0e9 + 4 * 20e6
    expected = (base + 100e6 * 0.1) * stop - 100e6 * 0.25 * 20e-9 * (1 - math.exp(-stop / 20e-9))
    assert loop.x[4] == pytest.approx(expected, abs=1e-8)

    # a curved band: linear about each interval's start, the model misses a v'^2 h^3 / 3 in
    # an interval of h, 0.011 cycles over the first 8 ns of this fast ramp; the curvature
    # itself is worth 0.2 cycles
    params = loop_params(curvature=-400e6, r3=1e18, tune_tau=20e-9)
    loop = Loop(params)
    loop.set(band=4, pfd_rst=True)
    loop.set_nodes(vctrl=0.7, vc2=0.7, vc3=0.7, vtune=0.45)
    run_edges(loop, stop)

    def f(t):
        v = 0.7 - 0.25 * math.exp(-t / 20e-9)
        return base + 100e6 * (v - 0.6) - 400e6 * (v - 0.6) ** 2

    assert loop.x[4] == pytest.approx(quad(f, 0, stop, epsabs=1e-12)[0], abs=0.02)


def test_divider_counts_its_moduli():
    binary = {"states": list(range(8)), "delays": [0.0] * 3}
    loop = Loop(loop_params(prescaler=binary), ref_phase=0.25)
    loop.set(band=6, vf=30, force=True)
    run_edges(loop, 300e-9, modulus=31)
    div = loop.record["div"]
    f0 = 3.12e9
    assert div[0] == pytest.approx(24 / f0 + 0.5e-9, rel=1e-9)
    assert np.diff(div) == pytest.approx(np.full(div.size - 1, 31 / f0), rel=1e-9)
    ref = loop.record["ref"]
    assert ref[0] == pytest.approx(0.75 * TREF)
    assert loop.prescaler() == 0


def test_prescaler_counts_while_enabled():
    binary = {"states": list(range(2048)), "delays": [0.0] * 11}
    loop = Loop(loop_params(prescaler=binary))
    loop.set(band=6, vf=30, force=True, pre_en=True)
    run_edges(loop, 2.2013e-6, modulus=24)
    assert loop.prescaler() == 1717
    loop.set(pre_en=False)
    run_edges(loop, 3e-6, modulus=24)
    assert loop.prescaler() == 1717


def test_prescaler_bits_lag_by_their_delays():
    # 3.12 GHz: a clock edge every 1.282 ns; bit 1 lags 0.5 ns behind bit 0
    gray = {"states": [0, 1, 3, 2], "delays": [0.0, 0.5e-9]}
    loop = Loop(loop_params(prescaler=gray))
    loop.set(band=6, vf=30, force=True, pre_en=True)
    edge = 4 / 3.12e9
    run_edges(loop, 1.2 * edge, modulus=24)
    assert loop.prescaler() == 0b01                 # one edge for bit 0, none yet for bit 1
    run_edges(loop, 1.2 * edge + 0.45e-9, modulus=24)
    assert loop.prescaler() == 0b01
    run_edges(loop, 2.05 * edge, modulus=24)
    assert loop.prescaler() == 0b01                 # bit 0 of state 3, bit 1 of state 1
    run_edges(loop, 2 * edge + 0.6e-9, modulus=24)
    assert loop.prescaler() == 0b11                 # both bits of state 3


def test_prescaler_missing_is_refused():
    loop = Loop(loop_params())
    with pytest.raises(LoopError):
        loop.prescaler()


def test_pfd_pairs_edges_and_resets():
    loop, release = cold_start(loop_params(), WORD, NINT, 7, 1e-6, 3e-6)
    rec = loop.record
    assert rec["dn"].size > 200
    assert np.all(rec["dn"] == pytest.approx(150e-12, rel=1e-6, abs=0))
    assert np.all(rec["up"] > 150e-12)
    # the first pair after the release: its up pulse starts on the reference edge after it
    assert rec["up_t"][0] == pytest.approx(release + TREF / 2)


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("word,nint,band,ref_phase", [(WORD, NINT, 7, 0.0), (16609443, 24, 6, 0.5)])
def test_locked_loop_settles_to_the_channel(word, nint, band, ref_phase):
    phases = []
    loop, _ = cold_start(loop_params(), word, nint, band, 1e-6, 30e-6, ref_phase,
                         on_ref=lambda lp: phases.append((lp.t, lp.x[4])))
    times, phase = np.array(phases).T
    ratio = nint + word / 2**24
    inside = (times >= 10e-6) & (times <= 30e-6)
    span = times[inside][-1] - times[inside][0]
    cycles = phase[inside][-1] - phase[inside][0]
    assert abs(cycles / (span * ratio * FREF) - 1) < 1e-6


# -----------------------------------------------------------------------------
# Bandwidth and phase margin
# -----------------------------------------------------------------------------

def textbook_params(fref, div_delay):
    """Icp into R2 and C2 alone: C1, C3 and the tuning pole pushed far out of band."""
    params = loop_params(c_vctrl=1e-18, r3=1e-3, tune_tau=1e-16, fref=fref, div_delay=div_delay,
                         gain_pulsed=0.9)
    params["c3"] = {"v": [0.35, 0.85], "c": [1e-18, 1e-18]}
    unit = (CODE + 1) * 12.5e-6
    params["pump"] = {"code": CODE, "v": [0.3, 0.9], "up": [1.2 * unit] * 2,
                      "dn": [0.8 * unit] * 2, "bleed": [unit / 4] * 2}
    return params


def hand_loop(icp, kvco, n, r, c):
    """Second-order loop G = Icp Kvco (1 + s R C) / (N C s^2), Kvco in Hz/V."""
    wn = math.sqrt(icp * 2 * math.pi * kvco / (2 * math.pi * n * c))
    zeta = r * c * wn / 2
    a = 1 + 2 * zeta**2
    w3 = wn * math.sqrt(a + math.sqrt(a**2 + 1))
    x = wn**4 * (r * c) ** 2
    wc = math.sqrt((x + math.sqrt(x**2 + 4 * wn**4)) / 2)
    return w3 / (2 * math.pi), wc, math.degrees(math.atan(wc * r * c))


def test_bandwidth_of_a_textbook_loop():
    # code 7 of a pump measured at code 14, up 20 % high and dn 20 % low, at N 25.3
    icp = 8 * 12.5e-6 * 0.9
    f3, _, pm = hand_loop(icp, 100e6, 25.3, 6e3, 112e-12)
    bw, margin = analysis.bandwidth(textbook_params(125e12, 0.0), 6, 7, 0.6, 25.3)
    assert bw == pytest.approx(f3, rel=1e-3)
    assert margin == pytest.approx(pm, abs=0.05)


def test_margin_counts_the_loop_delay():
    icp = 8 * 12.5e-6 * 0.9
    _, wc, pm = hand_loop(icp, 100e6, 25.3, 6e3, 112e-12)
    _, margin = analysis.bandwidth(textbook_params(FREF, 0.5e-9), 6, 7, 0.6, 25.3)
    assert margin == pytest.approx(pm - math.degrees(wc * (TREF / 2 + 0.5e-9)), abs=0.05)


def test_bandwidth_moves_with_gain():
    params = loop_params()
    bw, pm = analysis.bandwidth(params, 6, CODE, 0.6, 25.0)
    low, _ = analysis.bandwidth(params, 6, 9, 0.6, 25.0)
    high, _ = analysis.bandwidth(params, 6, 19, 0.6, 25.0)
    assert low < bw < high
    assert 0.86e6 < bw < 1.42e6 and 54 < pm < 61


def gated(**changes):
    """The synthetic loop with transfer switches of no resistance, closed while the
    reference is low, and R2 and R3 halved."""
    transfer = {"ref_high": TREF / 2, "close_delay": 0.0, "v": [0.35, 0.6, 0.85], "ron2": [0.0] * 3,
                "ron3": [0.0] * 3}
    return loop_params(r2=3e3, r3=4e3, transfer=transfer, **changes)


def step_to(loop, stop):
    while loop.peek()[0] < stop:
        if loop.edge()[1] == "div":
            loop.set_modulus(25)
    loop.advance(stop)


def kicked(params, when, stop, charge=50e-15):
    loop = Loop(params, 0.0, 0.5)
    loop.set(band=6, force=False, pfd_rst=True, bleed=False)
    step_to(loop, when)
    loop.kick(charge)
    step_to(loop, stop)
    return loop.x


def test_gated_filter_holds_the_charge_while_the_reference_is_high():
    # the reference rises at 4 ns and falls at 8 ns; a kick at 4.5 ns waits on C1
    held = kicked(gated(), 4.5e-9, 7.9e-9)
    assert held[0] == pytest.approx(0.6 + 50e-15 / 5e-12, abs=1e-9)
    assert held[1] == pytest.approx(0.6, abs=1e-12) and held[2] == pytest.approx(0.6, abs=1e-12)
    shared = kicked(gated(), 4.5e-9, 11.9e-9)
    assert shared[1] > 0.6 + 1e-6 and shared[2] > 0.6 + 1e-6


def test_gated_filter_closes_after_its_delay():
    params = gated()
    params["transfer"]["close_delay"] = 0.5e-9
    held = kicked(params, 4.5e-9, 8.4e-9)
    assert held[1] == pytest.approx(0.6, abs=1e-12) and held[2] == pytest.approx(0.6, abs=1e-12)
    assert kicked(params, 4.5e-9, 8.6e-9)[2] > 0.6 + 1e-6


def test_gated_charge_arrives_whatever_its_time_in_the_hold():
    early, late = kicked(gated(), 4.2e-9, 30e-9), kicked(gated(), 7.5e-9, 30e-9)
    assert early == pytest.approx(late, abs=1e-12)
    # without the switches the later charge leaves a different state
    plain_early, plain_late = kicked(loop_params(), 4.2e-9, 30e-9), kicked(loop_params(), 7.5e-9, 30e-9)
    assert abs(plain_early[4] - plain_late[4]) > 1e-6


def test_gated_filter_reads_as_the_plain_one_averaged():
    # R2 and R3 conduct half the time: bandwidth near the plain filter's, margin less the hold
    plain_bw, plain_pm = analysis.bandwidth(loop_params(), 6, CODE, 0.6, 25.0)
    bw, pm = analysis.bandwidth(gated(), 6, CODE, 0.6, 25.0)
    assert bw == pytest.approx(plain_bw, rel=0.03)
    hold = TREF / 2 - TREF / 8
    assert pm == pytest.approx(plain_pm - math.degrees(2 * math.pi * plain_bw * hold), abs=1.0)


# -----------------------------------------------------------------------------
# Lock time
# -----------------------------------------------------------------------------

def settling_record(error0, tau, stop, word=WORD, bumps=(), delay=0.5e-9):
    """Divider edges of an oscillator whose frequency error decays as error0 exp(-t / tau),
    plus Gaussian bumps (time, ppm, width), counting the MASH's moduli."""
    ratio = NINT + word / 2**24
    moduli = mash.m_sequence(word, NINT, int(stop * FREF) + 50)
    cycles = np.cumsum(moduli).astype(float)

    def phase(t):
        excess = error0 * tau * (1 - np.exp(-t / tau))
        for centre, size, width in bumps:
            excess = excess + size * 1e-6 * width * math.sqrt(math.pi / 2) * (
                1 + erf((t - centre) / (width * math.sqrt(2))))
        return ratio * FREF * (t + excess)

    def rate(t):
        value = 1 + error0 * np.exp(-t / tau)
        for centre, size, width in bumps:
            value = value + size * 1e-6 * np.exp(-0.5 * ((t - centre) / width) ** 2)
        return ratio * FREF * value

    t = cycles / (ratio * FREF)
    for _ in range(8):
        t = t - (phase(t) - cycles) / rate(t)
    keep = t + delay < stop
    div = t[keep] + delay
    ref = np.arange(0, stop, TREF)
    return {"ref": ref, "div": div, "m": moduli[1:][:div.size], "t0": 0.0}


def expected_lock(error0, tau):
    # the triangular average of error0 exp(-t / tau) over [a, a + w]: the mean phase of the
    # second half less that of the first, over h = w / 2
    width = 1e-6
    half = width / 2
    start = tau * math.log(abs(error0) * (tau / half) ** 2 * (1 - math.exp(-half / tau)) ** 2 / 1e-6)
    return start + width


def test_plain_average_of_a_decaying_error():
    record = settling_record(300e-6, 1e-6, 20e-6)
    ends, error = analysis.plain_average_error(record, RATIO, FREF)
    # equal weight over [t - w, t]: error0 tau (e^(w / tau) - 1) e^(-t / tau) / w
    want = 300 * (math.exp(1.0) - 1) * np.exp(-ends / 1e-6)
    assert error[ends > 2e-6] == pytest.approx(want[ends > 2e-6], rel=0.01, abs=0.02)


def test_triangular_average_of_a_decaying_error():
    record = settling_record(-300e-6, 1e-6, 20e-6)
    ends, error = analysis.average_error(record, RATIO, FREF)
    # -error0 (tau / h)^2 (1 - e^(-h / tau))^2 e^(-(t - w) / tau), h = w / 2
    want = -300 * 4 * (1 - math.exp(-0.5)) ** 2 * np.exp(-(ends - 1e-6) / 1e-6)
    assert error[ends > 2e-6] == pytest.approx(want[ends > 2e-6], rel=0.01, abs=0.02)


def test_triangular_average_divides_edge_jitter():
    # 0.4 ps rms of white jitter on settled divider edges: both ends of a plain average carry
    # it whole, each half of the triangular one averages about 62 edges
    record = settling_record(0.0, 1e-6, 20e-6)
    rng = np.random.default_rng(7)
    record["div"] = record["div"] + rng.normal(0, 0.4e-12, record["div"].size)
    _, plain = analysis.plain_average_error(record, RATIO, FREF)
    _, triangular = analysis.average_error(record, RATIO, FREF)
    assert 0.4 < np.std(plain) < 0.8
    assert np.std(triangular) < 0.15
    assert np.max(np.abs(triangular)) < 0.6


@pytest.mark.parametrize("error0", [300e-6, -300e-6])
def test_lock_time_of_a_decaying_error(error0):
    record = settling_record(error0, 1e-6, 20e-6)
    assert analysis.lock_time(record, RATIO, FREF) == pytest.approx(
        expected_lock(error0, 1e-6), abs=2 * TREF)


def test_lock_time_counts_from_the_start():
    record = settling_record(300e-6, 1e-6, 20e-6)
    assert analysis.lock_time(record, RATIO, FREF, start=1e-6) == pytest.approx(
        expected_lock(300e-6, 1e-6) - 1e-6, abs=2 * TREF)


def test_lock_time_reads_the_last_excursion():
    # a 20 ppm excursion at 3 us and a 10 ppm one at 8 us, then the other way round
    late = settling_record(300e-6, 0.3e-6, 20e-6, bumps=[(3e-6, 20.0, 0.1e-6), (8e-6, 10.0, 0.1e-6)])
    early = settling_record(300e-6, 0.3e-6, 20e-6, bumps=[(3e-6, 10.0, 0.1e-6), (8e-6, 20.0, 0.1e-6)])
    first = analysis.lock_time(late, RATIO, FREF)
    second = analysis.lock_time(early, RATIO, FREF)
    assert 8e-6 < first < 9.5e-6 and 8e-6 < second < 9.5e-6
    assert second > first


def test_lock_time_needs_the_mash_removed():
    # the same record counted at the ratio for every cycle would never lock
    record = settling_record(300e-6, 1e-6, 20e-6)
    record["m"] = np.full(record["m"].size, NINT)
    with pytest.raises(MeasureError):
        analysis.lock_time(record, RATIO, FREF)


def test_lock_time_fails_on_a_short_or_garbled_record():
    record = settling_record(300e-6, 1e-6, 20e-6)
    locked = expected_lock(300e-6, 1e-6)
    short = dict(record, div=record["div"][record["div"] < locked + 9e-6])
    with pytest.raises(MeasureError):
        analysis.lock_time(short, RATIO, FREF)
    with pytest.raises(MeasureError):
        analysis.lock_time(settling_record(3000e-6, 10e-6, 20e-6), RATIO, FREF)
    lost = dict(record, div=np.delete(record["div"], 900), m=np.delete(record["m"], 900))
    with pytest.raises(MeasureError):
        analysis.lock_time(lost, RATIO, FREF)
    with pytest.raises(MeasureError):
        analysis.lock_time(dict(record, div=record["div"][::-1]), RATIO, FREF)
    with pytest.raises(MeasureError):
        analysis.lock_time(dict(record, m=record["m"][:100]), RATIO, FREF)
    odd = record["m"].copy()
    odd[50] = 70
    with pytest.raises(MeasureError):
        analysis.lock_time(dict(record, m=odd), RATIO, FREF)


# -----------------------------------------------------------------------------
# Step response and step_error_pct
# -----------------------------------------------------------------------------

def released(params, stop=3.2e-6, late=1e-9):
    """The loop released at t0 from its lock voltage, the first divider edge `late` behind
    its locked place (Tref / 4 behind the reference), on the MASH's moduli."""
    loop = Loop(params)
    band = 7
    vlock = lock_voltage(loop, band, RATIO)
    first_div = 24 / loop.frequency(band, vlock)[0] + params["div_delay"]
    loop = Loop(params, ref_phase=1 - (first_div - TREF / 4 - late) / TREF)
    loop.set(band=band, icp=CODE, force=False, bleed=True, pfd_rst=False)
    loop.set_nodes(vlock, vlock, vlock, vlock)
    moduli = iter(mash.m_sequence(WORD, NINT, 1000))
    while loop.peek()[0] < stop:
        if loop.edge()[1] == "div":
            loop.set_modulus(int(next(moduli)))
    return loop.record


def step_response(record, release=0.0):
    return analysis.response(record["ref"], record["div"], record["m"], RATIO, release)


def test_response_of_synthetic_edges():
    # y_k = 1 ns exp(-k / 40) on the MASH's edges: the response is its four-cycle change
    moduli = mash.m_sequence(WORD, NINT, 500)
    k = np.arange(500)
    y = 1e-9 * np.exp(-k / 40)
    residue = np.concatenate(([0.0], np.cumsum(moduli[:-1] - RATIO))) / (RATIO * FREF)
    ref = 5e-9 + k * TREF
    div = ref + 2e-9 + y + residue
    times, value = analysis.response(ref, div, moduli, RATIO, 4e-9)
    assert times.size == 375
    assert times[0] == pytest.approx(1e-9)
    assert value == pytest.approx((y[4:379] - y[:375]) / (4 * TREF), abs=1e-12)


def test_same_loop_reads_zero():
    a = step_response(released(loop_params()))
    b = step_response(released(loop_params()))
    assert analysis.step_error_pct(a, b) == 0.0


def pump_scaled(share):
    """Up, dn and bleed all scaled, as a pump DAC error would: the lock offset stays."""
    params = loop_params()
    pump = params["pump"]
    for name in ("up", "dn", "bleed"):
        pump[name] = [share * value for value in pump[name]]
    return params


@pytest.mark.parametrize("share", [1.3, 0.7])
def test_thirty_percent_pump_error_reads_over_twenty(share):
    run_a = step_response(released(loop_params()))
    model = step_response(released(pump_scaled(share)))
    assert analysis.step_error_pct(run_a, model) > 20
    assert analysis.step_error_pct(model, run_a) > 20


def test_small_pump_error_reads_small():
    run_a = step_response(released(loop_params()))
    model = step_response(released(pump_scaled(1.02)))
    assert analysis.step_error_pct(run_a, model) < 4


def test_step_error_takes_the_largest_difference_and_run_a_peak():
    times = np.arange(6) * TREF
    a = np.array([0.0, 4.0, 2.0, 1.0, 0.0, 0.0])
    early = np.array([0.0, 3.0, 2.0, 1.5, 0.0, 0.0])       # differences 1.0 then 0.5
    late = np.array([0.0, 3.5, 2.0, 0.0, 0.0, 0.0])        # differences 0.5 then 1.0
    assert analysis.step_error_pct((times, a), (times, early)) == pytest.approx(25.0)
    assert analysis.step_error_pct((times, a), (times, late)) == pytest.approx(25.0)
    assert analysis.step_error_pct((times, early), (times, a)) == pytest.approx(100 / 3)
    assert analysis.step_error_pct((times, -a), (times, -late)) == pytest.approx(25.0)


def test_step_error_fails_on_a_short_or_garbled_record():
    record = released(loop_params())
    with pytest.raises(MeasureError):
        step_response(dict(record, div=record["div"][:300], ref=record["ref"][:300],
                           m=record["m"][:300]))
    lost = dict(record, div=np.delete(record["div"], 100), m=np.delete(record["m"], 100))
    with pytest.raises(MeasureError):
        step_response(lost)
    with pytest.raises(MeasureError):
        step_response(dict(record, div=record["div"][::-1]))
    a = step_response(record)
    with pytest.raises(MeasureError):
        analysis.step_error_pct(a, (a[0][:-1], a[1][:-1]))
    with pytest.raises(MeasureError):
        analysis.step_error_pct(a, (a[0] + TREF, a[1]))
    with pytest.raises(MeasureError):
        analysis.step_error_pct(a, (a[0], np.where(a[0] > 1e-6, np.nan, a[1])))
    with pytest.raises(MeasureError):
        analysis.step_error_pct((a[0], np.zeros_like(a[1])), a)


def test_pump_gain_dips_after_the_release():
    loop = Loop(loop_params(gain_dip={"depth": 0.12, "tau": 80e-9}), t0=100e-9, ref_phase=0.5)
    loop.set(force=True)
    loop.set(force=False, pfd_rst=False)
    assert loop.released == pytest.approx(100e-9)
    state = loop._s.copy()
    state.up = True
    at_release = loop._matrix(state)[0, 5]
    state.t = 100e-9 + 80e-9
    one_tau = loop._matrix(state)[0, 5]
    state.t = 100e-9 + 2e-6
    settled = loop._matrix(state)[0, 5]
    assert at_release / settled == pytest.approx(0.88, abs=1e-3)
    assert one_tau / settled == pytest.approx(1 - 0.12 * math.exp(-1), abs=1e-3)


def test_lock_time_tells_a_short_record_from_a_garbled_one():
    record = settling_record(300e-6, 1e-6, 20e-6)
    locked = expected_lock(300e-6, 1e-6)
    short = dict(record, div=record["div"][record["div"] < locked + 9e-6])
    with pytest.raises(analysis.Undecided):
        analysis.lock_time(short, RATIO, FREF)
    with pytest.raises(analysis.Undecided):
        analysis.lock_time(settling_record(3000e-6, 10e-6, 20e-6), RATIO, FREF)
    lost = dict(record, div=np.delete(record["div"], 900), m=np.delete(record["m"], 900))
    with pytest.raises(MeasureError) as caught:
        analysis.lock_time(lost, RATIO, FREF)
    assert not isinstance(caught.value, analysis.Undecided)
