# ==============================================================================
# test_powerup.py: sources, restart state and overshoot of the power-up bench
# ==============================================================================

import numpy as np
import pytest

from benches import powerup
from benches import spicerun as sr
from benches.measure import MeasureError

RAMP = [(0, 0), (50e-9, 3.3)]


def write_raw(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    head = [f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack([np.asarray(columns[name], float) for name in names])
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


# ---- pwl ---------------------------------------------------------------------

def test_pwl_from_zero_keeps_every_point():
    assert powerup.pwl(RAMP, 0.0) == "pwl(0 0 5e-08 3.3)"


def test_pwl_from_a_later_start_shifts_and_interpolates():
    assert powerup.pwl(RAMP, 20e-9) == "pwl(0 1.32 3e-08 3.3)"


def test_pwl_after_its_last_point_is_dc():
    assert powerup.pwl(RAMP, 60e-9) == "dc 3.3"


def test_pwl_keeps_the_disable_in_the_fall_run():
    edge = powerup.EDGE
    points = [(0, 0), (powerup.T_EN, 0), (powerup.T_EN + edge, 1.2), (powerup.T_OFF, 1.2),
              (powerup.T_OFF + edge, 0)]
    text = powerup.pwl(points, powerup.T_OFF - powerup.T_OSC)
    assert text == f"pwl(0 1.2 {powerup.T_OSC:.6g} 1.2 {powerup.T_OSC + edge:.6g} 0)"


def test_the_rise_run_ends_where_its_printed_record_ends():
    rise, fall = powerup.RUNS
    assert fall[1] == rise[2]
    printed = float(f"{rise[2]:.10e}")
    assert printed >= rise[2]
    # the swing is read after the oscillator's 10 ns from its kick to its final swing
    assert powerup.T_OFF - powerup.SWING - fall[1] >= 10e-9


# ---- overshoot after the enable ------------------------------------------------

T_ON = 60e-9


def tail(bump=0.0, before=0.0, tau=100e-9, stop=2e-6):
    """A current rising from T_ON to 1 with time constant tau, a Gaussian bump of height
    `bump` at 1 us and a spike of height `before` at 30 ns, before the enable."""
    t = np.arange(0, stop, 1e-9)
    v = np.where(t > T_ON, 1 - np.exp(-(t - T_ON) / tau), 0.0)
    v += bump * np.exp(-((t - 1e-6) / 50e-9) ** 2)
    v += before * np.exp(-((t - 30e-9) / 5e-9) ** 2)
    return t, v


def test_overshoot_of_a_plain_rise_is_zero():
    t, v = tail()
    assert powerup.overshoot(t, v, T_ON, 200e-9, 0.1) == pytest.approx(0.0, abs=1e-6)


def test_overshoot_reads_a_known_peak():
    t, v = tail(bump=0.05)
    assert powerup.overshoot(t, v, T_ON, 200e-9, 0.1) == pytest.approx(5.0, abs=0.01)


def test_overshoot_of_a_supply_current_reads_its_magnitude():
    t, v = tail(bump=0.05)
    assert powerup.overshoot(t, -3e-3 * v, T_ON, 200e-9, 0.1) == pytest.approx(5.0, abs=0.01)


def test_overshoot_ignores_the_record_before_the_enable():
    t, v = tail(bump=0.01, before=1.5)
    assert powerup.overshoot(t, v, T_ON, 200e-9, 0.1) == pytest.approx(1.0, abs=0.01)


def test_overshoot_refuses_a_record_still_moving():
    t, v = tail(tau=400e-9)
    with pytest.raises(MeasureError):
        powerup.overshoot(t, v, T_ON, 200e-9, 0.1)


def test_overshoot_refuses_a_short_or_empty_record():
    t, v = tail(stop=200e-9)
    with pytest.raises(MeasureError):
        powerup.overshoot(t, v, T_ON, 200e-9, 0.1)
    with pytest.raises(MeasureError):
        powerup.overshoot(t, np.zeros_like(t), 0.0, 50e-9, 0.1)


# ---- bias instance -----------------------------------------------------------

def test_bias_line_follows_the_port_order():
    line = powerup.bias_line(["vdd33", "en", "itail_vco", "vss"])
    assert line == "xbias vdd33 en itv_pin 0 bias"


def test_bias_line_refuses_an_undriven_port():
    with pytest.raises(sr.BenchError):
        powerup.bias_line(["en", "trim", "vss"])


# ---- restart state -----------------------------------------------------------

def block_nodes(count):
    columns = {"time": [0.0, 1e-9, 2e-9]}
    columns.update({f"v(xc1.n{k})": [0.0, 1.0, 1.5 + k] for k in range(count)})
    return columns


def test_end_state_holds_each_block_node_at_its_last_value(tmp_path):
    columns = block_nodes(120)
    columns["v(vdd33)"] = [0.0, 3.3, 3.3]
    columns["v(xvco.xl.n1)"] = [0.0, 3.0, 3.2]
    columns["v(q.xbuf.xq1a.qnpn13g2#collci)"] = [0.0, 2.0, 2.1]
    columns["i(vs33)"] = [0.0, -1e-3, -2e-3]
    write_raw(tmp_path / "rise.raw", columns)

    lines = powerup.end_state(tmp_path / "rise.raw").splitlines()
    assert len(lines) == 120
    assert ".ic v(xc1.n0)=1.5" in lines
    assert ".ic v(xc1.n119)=120.5" in lines
    assert not any("vdd33" in line or "xvco.xl." in line or "#" in line or "i(" in line
                   for line in lines)


def test_end_state_refuses_a_run_without_block_nodes(tmp_path):
    write_raw(tmp_path / "rise.raw", block_nodes(20))
    with pytest.raises(sr.BenchError):
        powerup.end_state(tmp_path / "rise.raw")


def test_end_state_refuses_a_missing_run(tmp_path):
    with pytest.raises(sr.BenchError):
        powerup.end_state(tmp_path / "rise.raw")
