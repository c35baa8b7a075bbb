# =============================================================================
# test_ctrl.py: control logic arithmetic, registers and cocotb harness
# =============================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "ctrl"))

FIT_SCALE = 4347                      # (N + 1)(N + 2) / 6 for the 160-cycle windows
WINDOW = 160
ONE = 1 << 24

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def simulate(where, top, bench, modules):
    """Compile a small test bench with the named RTL modules and return its output."""
    (where / f"{top}.sv").write_text(bench)
    sources = [str(where / f"{top}.sv")] + [str(ROOT / "rtl" / f"{name}.sv") for name in modules]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(where / "tb.vvp"), "-s", top] + sources,
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(where / "tb.vvp")], check=True, capture_output=True, text=True)
    return done.stdout


# -----------------------------------------------------------------------------
# pump_cal against NumPy
# -----------------------------------------------------------------------------
PUMP_TB = """
`timescale 1ns/1ps
module pump_tb;
    logic clk = 0, rst_n = 0, go = 0;
    logic [28:0] ratio;
    logic [4:0]  band;
    logic [31:0] fit_lo, fit_mid, fit_hi;
    logic done, oor_hi, oor_lo, fail;
    logic [5:0] vlock, code;
    logic [15:0] slope;
    pump_cal dut (.*);
    always #4 clk = !clk;
    integer fin, got;
    initial begin
        fin = $fopen("CASES", "r");
        #20 rst_n = 1;
        while (!$feof(fin)) begin
            got = $fscanf(fin, "%d %d %d %d %d\\n", ratio, band, fit_lo, fit_mid, fit_hi);
            if (got == 5) begin
                @(negedge clk) go = 1;
                @(negedge clk) go = 0;
                @(posedge done) #1;
                $display("%0d %0d %0d %0d %0d %0d", vlock, code, slope, oor_hi, oor_lo, fail);
            end
        end
        $finish;
    end
endmodule
"""


def calibration(ratio, fits):
    """NumPy reference: nearest lock code, pump code + 1 before rounding, slope sum."""
    lo, mid, hi = (f / FIT_SCALE for f in fits)
    b, a = (hi - lo) / 2, (hi + lo) / 2 - mid           # count(u) = mid + b u + a u^2, u = (k - 30) / 25
    target = WINDOW * ratio / 4
    roots = np.roots([a, b, mid - target]) if abs(a) > 1e-12 else np.array([(target - mid) / b])
    roots = roots[np.isreal(roots)].real
    u = roots[np.argmin(np.abs(roots))]
    k = int(np.clip(np.floor(30 + 25 * u + 0.5), 0, 63))
    per_code = (b + 2 * a * (k - 30) / 25) / 25          # counts per vforce code at k
    kvco = per_code * 100 * 4 / (WINDOW * 8e-9)          # Hz/V
    return k, 15.2 * (100e6 / kvco) * (ratio / 25), per_code


def run_pump(tmp_path, rows):
    lines = "\n".join(" ".join(str(v) for v in row) for row in rows)
    (tmp_path / "cases.txt").write_text(lines + "\n")
    out = simulate(tmp_path, "pump_tb", PUMP_TB.replace("CASES", str(tmp_path / "cases.txt")), ["pump_cal"])
    return [list(map(int, line.split())) for line in out.splitlines() if line and line[0].isdigit()]


def window_fits(band_hz, kvco, curvature, rng):
    """Fit sums of the three windows of an oscillator f(v), with a random fit error of 0.1 count."""
    fits = []
    for v in (0.35, 0.6, 0.85):
        f = band_hz + kvco * (v - 0.6) + curvature * (v - 0.6) ** 2
        count = f * WINDOW * 8e-9 / 4 + rng.normal(0, 0.1)
        fits.append(int(round(count * FIT_SCALE)))
    return fits


@needs_icarus
def test_pump_code_and_lock_code(tmp_path):
    rng = np.random.default_rng(7)
    rows, want = [], []
    for _ in range(24):
        ratio = 24.5 + rng.random()
        kvco = rng.uniform(60e6, 140e6)
        curvature = rng.uniform(-60e6, 60e6)
        v_lock = rng.uniform(0.38, 0.82)
        band_hz = ratio * 125e6 - kvco * (v_lock - 0.6) - curvature * (v_lock - 0.6) ** 2
        fits = window_fits(band_hz, kvco, curvature, rng)
        rows.append([int(round(ratio * ONE)), 10] + fits)
        want.append(calibration(int(round(ratio * ONE)) / ONE, fits))
    got = run_pump(tmp_path, rows)
    assert len(got) == len(rows)
    for (vlock, code, slope, oor_hi, oor_lo, fail), (k, q, per_code) in zip(got, want):
        assert (oor_hi, oor_lo, fail) == (0, 0, 0)
        assert vlock == k
        assert code + 1 == int(np.floor(q + 0.5))
        assert slope == pytest.approx(per_code * 1250 * FIT_SCALE / 4096, abs=1.0)


@needs_icarus
def test_pump_cal_flags(tmp_path):
    rng = np.random.default_rng(3)
    ratio = int(25.3 * ONE)
    above = window_fits(25.3 * 125e6 - 40e6, 100e6, 0, rng)        # target over the 0.85 V count
    below = window_fits(25.3 * 125e6 + 40e6, 100e6, 0, rng)        # target under the 0.35 V count
    falling = window_fits(25.3 * 125e6, -100e6, 0, rng)            # negative slope
    weak = window_fits(25.3 * 125e6, 8e6, 0, rng)                  # code above 63
    got = run_pump(tmp_path, [[ratio, 31] + above, [ratio, 0] + below, [ratio, 12] + falling,
                              [ratio, 12] + weak])
    assert got[0][3:] == [1, 0, 0]
    assert got[1][3:] == [0, 1, 0]
    assert got[2][5] == 1
    assert got[3][5] == 1


# -----------------------------------------------------------------------------
# the fit sums: 6 (N T - 2 U) / ((N + 1)(N + 2)) is the least-squares count
# -----------------------------------------------------------------------------
def test_fit_sums_are_least_squares_slope():
    rng = np.random.default_rng(11)
    for _ in range(20):
        rate = rng.uniform(6.0, 6.5)
        start = rng.uniform(0, 4)
        q = np.floor(start + rate * np.arange(WINDOW + 1)) - np.floor(start)
        t_sum = u_sum = 0
        for k in range(1, WINDOW + 1):      # the recurrences of seq.sv
            u_sum += t_sum
            t_sum += int(q[k])
        fit = WINDOW * t_sum - 2 * u_sum
        slope = np.polyfit(np.arange(WINDOW + 1), q, 1)[0]
        assert fit / FIT_SCALE == pytest.approx(slope * WINDOW, abs=1e-6)
        assert abs(fit / FIT_SCALE - rate * WINDOW) < 0.3


# -----------------------------------------------------------------------------
# registers: channel range and refused writes
# -----------------------------------------------------------------------------
REGS_TB = """
`timescale 1ns/1ps
module regs_tb;
    logic clk = 0, rst_n = 0, reg_we = 0;
    logic [3:0] reg_addr = 0;
    logic [31:0] reg_wdata = 0, reg_rdata;
    logic [24:0] channel;
    logic restart_en, band_ovr_en, pump_ovr_en, start;
    logic [4:0] band_ovr;
    logic [5:0] pump_ovr;
    logic [6:0] vforce;
    regs dut (.*, .locked(1'b0), .lol(1'b0), .oor_hi(1'b0), .oor_lo(1'b0), .cal_fail(1'b0),
              .state(4'd0), .band(5'd0), .icp(6'd0), .vlock(6'd0), .slope(16'd0));
    always #4 clk = !clk;
    integer fin, got;
    logic [3:0] addr;
    logic [31:0] data;
    initial begin
        fin = $fopen("WRITES", "r");
        #20 rst_n = 1;
        while (!$feof(fin)) begin
            got = $fscanf(fin, "%d %d\\n", addr, data);
            if (got == 2) begin
                @(negedge clk) begin reg_we = 1; reg_addr = addr; reg_wdata = data; end
                @(negedge clk) begin reg_we = 0; reg_addr = 4'd5; end
                @(negedge clk) $display("%0d %0d", channel, reg_rdata[5]);
                @(negedge clk) begin reg_we = 1; reg_addr = 4'd5; reg_wdata = 32'h20; end
                @(negedge clk) reg_we = 0;
            end
        end
        $finish;
    end
endmodule
"""


@needs_icarus
def test_channel_range_and_refused_writes(tmp_path):
    writes = [(0, (1 << 23) - 1), (0, 1 << 23), (0, 3 << 23), (0, (3 << 23) + 1),
              (0, (1 << 25) | (5 << 21)), (6, 0), (1, 16), (3, 63), (3, 64), (5, 1), (9, 0),
              (0, 20000000)]
    (tmp_path / "writes.txt").write_text("".join(f"{a} {d}\n" for a, d in writes))
    out = simulate(tmp_path, "regs_tb", REGS_TB.replace("WRITES", str(tmp_path / "writes.txt")), ["regs"])
    got = [tuple(map(int, line.split())) for line in out.splitlines() if line and line[0].isdigit()]
    want_channel = [1 << 24, 1 << 23, 3 << 23, 3 << 23, 3 << 23, 3 << 23, 3 << 23, 3 << 23,
                    3 << 23, 3 << 23, 3 << 23, 20000000]
    want_refused = [1, 0, 0, 1, 1, 1, 1, 0, 1, 1, 1, 0]
    assert [g[0] for g in got] == want_channel
    assert [g[1] for g in got] == want_refused


# -----------------------------------------------------------------------------
# band search against the nearest band
# -----------------------------------------------------------------------------
BAND_TB = """
`timescale 1ns/1ps
module band_tb;
    logic clk = 0, rst_n = 0, go = 0;
    logic [28:0] ratio;
    logic [4:0] band;
    logic done, meas_go, meas_settle, meas_long, meas_done = 0;
    logic [10:0] meas_count = 0;
    band_search dut (.*);
    always #4 clk = !clk;
    integer fin, got, windows;
    real f0, step;
    initial begin
        fin = $fopen("CASES", "r");
        #20 rst_n = 1;
        while (!$feof(fin)) begin
            got = $fscanf(fin, "%d %f %f\\n", ratio, f0, step);
            if (got == 3) begin
                windows = 0;
                @(negedge clk) go = 1;
                @(negedge clk) go = 0;
                while (!done) begin
                    @(posedge clk);
                    if (meas_go) begin
                        windows++;
                        repeat (3) @(posedge clk);
                        #1 meas_count = $rtoi((f0 + step * band) * (meas_long ? 64 : 32) * 8.0e-9 / 4);
                        meas_done = 1;
                        @(posedge clk) #1 meas_done = 0;
                    end
                end
                #1 $display("%0d %0d", band, windows);
            end
        end
        $finish;
    end
endmodule
"""


@needs_icarus
def test_band_search_nearest(tmp_path):
    rng = np.random.default_rng(5)
    rows = []
    for _ in range(16):
        rows.append((rng.uniform(24.5, 25.5), rng.uniform(2.95e9, 3.05e9), rng.uniform(15e6, 25e6)))
    rows.append((25.5, 2.5e9, 20e6))             # above band 31
    (tmp_path / "cases.txt").write_text("".join(f"{int(r * ONE)} {f0} {s}\n" for r, f0, s in rows))
    out = simulate(tmp_path, "band_tb", BAND_TB.replace("CASES", str(tmp_path / "cases.txt")), ["band_search"])
    got = [tuple(map(int, line.split())) for line in out.splitlines() if line and line[0].isdigit()]
    assert len(got) == len(rows)
    for (band, windows), (ratio, f0, step) in zip(got, rows):
        target = int(ratio * ONE) / ONE * 125e6
        counts = np.floor((f0 + step * np.arange(32)) * 64 * 8e-9 / 4)
        nearest = int(np.argmin(np.abs(counts - 64 * target * 8e-9 / 4)))
        assert abs(band - nearest) <= 0 or abs(counts[band] - counts[nearest]) < 1
        assert windows in (5, 6)


# -----------------------------------------------------------------------------
# harness pieces
# -----------------------------------------------------------------------------
def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "ctrl" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Handle:
    def __init__(self, text):
        self.value = text


def test_level_reads_unknown_bits_as_none():
    pytest.importorskip("cocotb")
    harness = load("harness")
    assert harness.level(Handle("0101")) == 5
    assert harness.level(Handle("01x1")) is None
    assert harness.level(Handle("z")) is None
    assert harness.level(Handle("")) is None


def test_make_plant_from_path(tmp_path):
    pytest.importorskip("cocotb")
    harness = load("harness")
    (tmp_path / "stub.py").write_text(
        "class Stub:\n"
        "    def __init__(self, params, t0=0.0, ref_phase=0.0):\n"
        "        self.args = (params, t0, ref_phase)\n")
    plant = harness.make_plant({"path": str(tmp_path / "stub.py"), "class": "Stub",
                                "params": {"fref": 125e6}, "t0": 1e-9, "ref_phase": 2e-9})
    assert plant.args == ({"fref": 125e6}, 1e-9, 2e-9)


# -----------------------------------------------------------------------------
# Checks of the self-checking cases
# -----------------------------------------------------------------------------
from benches.ctrl import cases as ctrl_cases  # noqa: E402


def locked_record(ratio=25.2, error_ppm=0.0, offset_ns=2.0, up_first=2.0e-9, band=7):
    """A finished case as the harness records it: divider edges of an oscillator error_ppm
    off the channel, counting a constant modulus, and the first up pulse after the release."""
    m = 25
    period = m / (ratio * 125e6 * (1 + error_ppm * 1e-6))
    div = 10e-6 + period * np.arange(3000)
    return {
        "name": "case", "unknown_count": 0, "steps": [[0.0, "idle"], [0.0, "wake"], [8.8, "run"]],
        "final": {"locked": 1, "lol": 0, "oor_hi": 0, "oor_lo": 0, "cal_fail": 0, "band": band,
                  "force_en": 0},
        "release_t": 9e-6, "release_offset_ns": offset_ns, "locked_us": 17.0, "refused": 0,
        "vlock_code": 30, "edges": {"div": div.tolist(), "m": [m] * 3000},
        "pulses": {"up_t": [8.9e-6, 9.004e-6, 9.012e-6], "up": [1e-9, up_first, 2.1e-9]},
    }


def test_settled_ppm_reads_a_known_error():
    for error in (3.0, -3.0):
        assert ctrl_cases.settled_ppm(locked_record(ratio=25.0 / 25 * 25.2, error_ppm=error),
                                      25.2 * 25 / 25) == pytest.approx(error, abs=0.05)


def test_check_passes_a_good_release_and_fails_each_fault():
    case = {"channel": ctrl_cases.channel(25.2)}
    checks = {"lock": True, "release": True, "band": 7}
    assert ctrl_cases.check(case, checks, locked_record(), {}) == []
    assert len(ctrl_cases.check(case, checks, locked_record(band=6), {})) == 1
    assert len(ctrl_cases.check(case, checks, locked_record(offset_ns=0.6), {})) == 1
    assert len(ctrl_cases.check(case, checks, locked_record(offset_ns=-1.0), {})) == 1
    assert len(ctrl_cases.check(case, checks, locked_record(up_first=4.0e-9), {})) == 1
    assert len(ctrl_cases.check(case, checks, locked_record(error_ppm=8.0), {})) == 1


def test_check_of_a_flag_case_fails_a_release():
    case = {"channel": ctrl_cases.channel(25.45)}
    record = locked_record()
    record["final"].update(oor_hi=1)
    failed = ctrl_cases.check(case, {"flag": "oor_hi"}, record, {})
    assert any("lock claimed" in line for line in failed)
    assert any("released" in line for line in failed)
