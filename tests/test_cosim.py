"""d_cosim: the logic's loop_mash top run in ngspice through Icarus Verilog, clocked by an
ideal 200 MHz clock through an adc_bridge, m[5:0] out through a dac_bridge, checked
edge by edge against the NumPy reference (benches/cosim/build.py, model())."""

import shutil
import subprocess

import numpy as np
import pytest

from benches.cosim import build as cosim

VDD = 1.2
PERIOD = 5e-9          # 200 MHz
FIRST = 2.5e-9         # first rising edge
EDGES = 400


def deck(vvp, reset_edges):
    release = FIRST + (reset_edges - 0.5) * PERIOD    # mid-cycle after the last reset edge
    return f"""* d_cosim demo: loop_mash on an ideal 200 MHz clock
vclk clk 0 pulse(0 {VDD} {FIRST - 25e-12:.4g} 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})
vrst rstn 0 pwl(0 0 {release:.4g} 0 {release + 50e-12:.4g} {VDD})
.model lg_a2d adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1e-12 fall_delay=1e-12
.model lg_mash d_cosim simulation="ivlng" sim_args=["./{vvp}"] delay=1e-12
.model lg_d2a dac_bridge out_low=0 out_high={VDD} t_rise=50p t_fall=50p
alg_in [clk rstn] [clkd rstnd] lg_a2d
alg [clkd rstnd] [m5 m4 m3 m2 m1 m0] null lg_mash
alg_out [m5 m4 m3 m2 m1 m0] [v5 v4 v3 v2 v1 v0] lg_d2a
rl0 v0 0 1meg
rl1 v1 0 1meg
rl2 v2 0 1meg
rl3 v3 0 1meg
rl4 v4 0 1meg
rl5 v5 0 1meg
.control
tran 20p {FIRST + EDGES * PERIOD:.4g} 0 20p
wrdata m.txt v(v0) v(v1) v(v2) v(v3) v(v4) v(v5)
.endc
.end
"""


def read_m(path, edges):
    data = np.loadtxt(path, ndmin=2)
    t, bits = data[:, 0], data[:, 1::2]
    assert bits.shape[1] == 6
    when = FIRST + np.arange(edges) * PERIOD + PERIOD / 2       # mid-cycle after each edge
    levels = np.array([np.interp(when, t, bits[:, k]) for k in range(6)])
    assert np.all((levels < 0.1 * VDD) | (levels > 0.9 * VDD)), "m bit not settled mid-cycle"
    return ((levels > VDD / 2) * (1 << np.arange(6))[:, None]).sum(axis=0)


@pytest.mark.parametrize("word,nint", [(3172232, 25), ((1 << 24) - 1, 24)])
def test_loop_mash_in_ngspice_matches_the_model(tmp_path, word, nint):
    for exe in ("ngspice", "iverilog"):
        assert shutil.which(exe), f"{exe} is not installed"
    vvp = cosim.build(tmp_path, "loop_mash", {"WORD": word, "NINT": nint})
    reset_edges = 3
    (tmp_path / "demo.sp").write_text(deck(vvp.name, reset_edges))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "demo.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]
    got = read_m(tmp_path / "m.txt", EDGES)
    # edge index reset_edges - 1 is the last reset edge, edge 0 of the model
    want = cosim.model(word, nint, EDGES - (reset_edges - 1))
    assert np.array_equal(got[reset_edges - 1:], want)
    assert len(set(want.tolist())) > 3              # the sequence moves


def test_build_refuses_a_missing_define(tmp_path):
    with pytest.raises(cosim.BuildError):
        cosim.build(tmp_path, "loop_mash", {"WORD": 3172232})
    with pytest.raises(cosim.BuildError):
        cosim.build(tmp_path, "nokit_top", {})
