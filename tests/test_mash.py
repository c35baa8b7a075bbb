"""The NumPy reference of the MASH 2-1-1 and the modulus encoder (model/mash.py)."""

import numpy as np
import pytest

from model import mash

WORDS = [0, 1, 2, 3172232, 893689, 1 << 22, 1 << 23, (1 << 23) + 1, (1 << 24) - 2, (1 << 24) - 1]


def random_words(count, seed=7):
    return [int(w) for w in np.random.default_rng(seed).integers(0, 1 << 24, count)]


def test_first_outputs_from_reset_worked_by_hand():
    # word 2^23 from the reset state e1[-1] = 1, e1[-2] = 0, s2[-1] = s3[-1] = 1:
    # y1 = 0 1 1 0 0 1, c2 = 0 1 0 0 0 1, c3 = 0 0 0 0 1 0 (worked from the equations)
    st = mash.mash_stages(np.full(6, 1 << 23))
    assert st["y1"].tolist() == [0, 1, 1, 0, 0, 1]
    assert st["c2"].tolist() == [0, 1, 0, 0, 0, 1]
    assert st["c3"].tolist() == [0, 0, 0, 0, 1, 0]
    assert st["Y"].tolist() == [0, 2, -1, 1, 1, -1]
    # word 0: the odd first accumulator makes e1 count 2, 3, 4, ... with no carry early on
    st = mash.mash_stages(np.zeros(6, np.int64))
    assert st["e1"].tolist() == [2, 3, 4, 5, 6, 7]
    assert st["Y"].tolist() == [0] * 6


@pytest.mark.parametrize("word", WORDS + random_words(6))
def test_swing_and_exact_cancellation(word):
    st = mash.mash_stages(np.full(1 << 15, word))
    levels = st["Y"]
    assert levels.min() >= -7 and levels.max() <= 8
    # 2^24 Y = x - (1 - z^-1)^4 s3 wherever the carries' history is real (n >= 4)
    d4 = np.convolve(st["s3"], [1, -4, 6, -4, 1])[:levels.size]
    assert np.array_equal((mash.MOD * levels)[4:], (st["x"] - d4)[4:])


def test_swing_reaches_both_ends_over_many_words():
    low, high = 0, 0
    for word in WORDS + random_words(40, seed=11):
        levels = mash.mash_levels(np.full(1 << 15, word))
        low, high = min(low, levels.min()), max(high, levels.max())
    assert (low, high) == (-7, 8)


@pytest.mark.parametrize("word", WORDS + random_words(4, seed=3))
def test_mean_is_the_word(word):
    n = 1 << 18
    total = mash.mash_levels(np.full(n, word)).sum()
    assert abs(total - n * word / mash.MOD) <= 8


def test_odd_first_accumulator_dithers_word_zero():
    levels = mash.mash_levels(np.zeros(1 << 16, np.int64))
    assert np.any(levels != 0)
    assert abs(levels.sum()) <= 8


def test_coding_of_plus_eight():
    assert mash.encode(8) == 0b1000
    assert mash.decode(0b1000) == 8
    assert mash.encode(-7) == 0b1001 and mash.decode(0b1001) == -7
    assert mash.decode(0b1111) == -1 and mash.decode(0b0111) == 7
    levels = np.arange(-7, 9)
    assert np.array_equal(mash.decode(mash.encode(levels)), levels)
    with pytest.raises(ValueError):
        mash.encode(-8)
    with pytest.raises(ValueError):
        mash.decode(16)


def test_modulus_adds_the_decoded_level():
    codes = mash.encode(np.arange(-7, 9))
    m = mash.modulus(np.full(16, 25), codes, np.ones(16, np.int64))
    assert m.tolist() == list(range(18, 34))
    m = mash.modulus(np.full(16, 24), codes, np.ones(16, np.int64))
    assert m.min() == 17 and m.max() == 32
    # a reset edge loads N_int whatever y is
    assert mash.modulus([25], [0b1000], [0]).tolist() == [25]


def test_latency_after_reset():
    n = 40
    word, nint, rst = np.full(n, 1 << 23), np.full(n, 25), np.ones(n, np.int64)
    rst[:2] = 0                                   # last reset edge is edge 1
    y, nint_out = mash.mash211(word, nint, rst)
    assert np.all(y[:1 + mash.LATENCY] == 0)
    levels = mash.mash_levels(word[1:])
    assert np.array_equal(mash.decode(y[1 + mash.LATENCY:]), levels[:n - 1 - mash.LATENCY])
    assert np.all(nint_out == 25)


def test_nint_leaves_with_its_word():
    # a locked trim across r = 25: N_int 24 -> 25 and the word (2^24 - 1) -> 0 at edge 30
    n, k = 80, 30
    word = np.where(np.arange(n) < k, (1 << 24) - 1, 0)
    nint = np.where(np.arange(n) < k, 24, 25)
    rst = np.ones(n, np.int64)
    rst[0] = 0
    y, nint_out, m = mash.channel(word, nint, rst)
    # nint_out turns at edge k + LATENCY, the edge whose y is the first sample of the new word
    assert np.all(nint_out[:k + mash.LATENCY] == 24) and np.all(nint_out[k + mash.LATENCY:] == 25)
    levels = mash.mash_levels(word)
    assert np.array_equal(mash.decode(y[k + mash.LATENCY:]), levels[k:n - mash.LATENCY])
    # m is their sum one edge later
    assert np.array_equal(m[1:], (nint_out[:-1] + mash.decode(y[:-1])) % 64)


def test_reset_mid_run_restarts_the_sequence():
    n, k = 200, 120
    word, nint, rst = np.full(n, 3172232), np.full(n, 25), np.ones(n, np.int64)
    rst[0] = rst[k] = 0
    y, _ = mash.mash211(word, nint, rst)
    assert np.array_equal(y[k:], y[:n - k])


def test_m_sequence_for_a_channel():
    m = mash.m_sequence(3172232, 25, 1000)
    assert m[0] == 25 and m.min() >= 18 and m.max() <= 33
    assert abs(m[1 + mash.LATENCY:].mean() - (25 + 3172232 / mash.MOD)) < 0.01


def test_model_refuses_bad_input():
    with pytest.raises(ValueError):
        mash.mash_levels([])
    with pytest.raises(ValueError):
        mash.mash_levels([1 << 24])
    with pytest.raises(ValueError):
        mash.mash211([1, 2], [25, 25], [1, 1])     # no reset edge first


CSA_TB = r"""
`timescale 1ns/1ps
module csa_tb;
    logic clk = 0, rst_n = 0;
    logic [3:0] y;
    logic [5:0] nint_out;
    mash211 dut (.clk(clk), .rst_n(rst_n), .word(24'd0), .nint_in(6'd25), .y(y), .nint_out(nint_out));
    integer v;
    initial begin
        #1 clk = 1; #1 clk = 0; rst_n = 1;
        for (v = 0; v < 1024; v = v + 1) begin
            force dut.y1_d2 = v[9:7];
            force dut.c2_0 = v[6]; force dut.c2_1 = v[5]; force dut.c2_2 = v[4];
            force dut.c3_0 = v[3]; force dut.c3_1 = v[2]; force dut.c3_2 = v[1]; force dut.c3_3 = v[0];
            #1 clk = 1; #1 clk = 0;
            $display("%0d %0d", v, y);
        end
        $finish;
    end
endmodule
"""


def test_rtl_cancellation_network_is_exact_for_every_input(tmp_path):
    """The carry-save network of rtl/mash211.sv, its retimed inputs forced to every
    combination (y1 any 3-bit code), against Y mod 16."""
    import shutil
    import subprocess
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    (tmp_path / "csa_tb.sv").write_text(CSA_TB)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "csa.vvp"), "-s", "csa_tb",
                    str(tmp_path / "csa_tb.sv"), str(root / "rtl/mash211.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "csa.vvp")], check=True, capture_output=True,
                         text=True).stdout
    rows = [line.split() for line in out.splitlines() if line and line[0].isdigit()]
    assert len(rows) == 1024
    for v, y in ((int(a), int(b)) for a, b in rows):
        y1 = ((v >> 7) & 7) - (8 if v >> 9 & 1 else 0)
        c2_0, c2_1, c2_2 = (v >> 6) & 1, (v >> 5) & 1, (v >> 4) & 1
        c3_0, c3_1, c3_2, c3_3 = (v >> 3) & 1, (v >> 2) & 1, (v >> 1) & 1, v & 1
        want = y1 + c2_0 - 2 * c2_1 + c2_2 + c3_0 - 3 * c3_1 + 3 * c3_2 - c3_3
        assert y == want % 16, f"inputs {v:010b}"


@pytest.mark.parametrize("word", [0, 1, 3172232, (1 << 24) - 1, 12345])
def test_equals_a_mash_1111_started_at_one(word):
    """The reset state e1[-1] = 1 makes the output that of a MASH 1-1-1-1 whose four
    accumulators start at 1 (odd first stage), sample for sample."""
    n = 3000
    state = [1, 1, 1, 1]
    carry = np.zeros((4, n), np.int64)
    for k in range(n):
        into = word
        for s in range(4):
            total = state[s] + into
            carry[s, k], state[s] = divmod(total, mash.MOD)
            into = state[s]
    want = (carry[0] + np.convolve(carry[1], [1, -1])[:n] + np.convolve(carry[2], [1, -2, 1])[:n]
            + np.convolve(carry[3], [1, -3, 3, -1])[:n])
    assert np.array_equal(mash.mash_levels(np.full(n, word)), want)
