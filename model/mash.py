"""Bit-true NumPy reference of the logic's MASH 2-1-1 (rtl/mash211.sv) and of the
modulus encoder (rtl/modulus.sv).

The modulator, sample by sample (Epicycle-Tx architecture, section "Frequency plan and
the modulator's swing"), with x[n] the 24-bit word and every residue modulo 2^24:

    stage 1 (second order):  e1[n] = x[n] + 2 e1[n-1] - e1[n-2]          (mod 2^24)
                             2^24 y1[n] = x[n] + 2 e1[n-1] - e1[n-2] - e1[n]
    stage 2 (first order):   s2[n] = s2[n-1] + e1[n]                       (mod 2^24)
                             2^24 c2[n] = s2[n-1] + e1[n] - s2[n]
    stage 3 (first order):   s3[n] = s3[n-1] + s2[n]                       (mod 2^24)
                             2^24 c3[n] = s3[n-1] + s2[n] - s3[n]
    output:                  Y = y1 + (1 - z^-1)^2 c2 + (1 - z^-1)^3 c3
                               = x / 2^24 - (1 - z^-1)^4 s3 / 2^24,     -7 <= Y <= +8

Stage 1 is a double integration modulo 2^24, stages 2 and 3 single ones, so each is a
cumulative sum taken modulo 2^24. The reset state is e1[-1] = 1 (the odd first
accumulator), e1[-2] = 0; the pipeline's reset fill then leaves s2[-1] = s3[-1] = 1 and
every carry before sample 0 at 0 (rtl/mash211.sv, header).

Cycle timing (rtl/mash211.sv): reset is synchronous, active low. After the last reset
edge k0, the word sampled at edge k0 + n is x[n]; y after edge k0 + j is Y[j - LATENCY]
for j >= LATENCY and 0 before; nint_out after edge k0 + j is nint_in sampled at edge
k0 + max(j - LATENCY, 0). y is coded in 4 bits, two's complement, with +8 as 0b1000.
"""

import numpy as np

WIDTH = 24                 # accumulator width
MOD = 1 << WIDTH           # 2^24
SLICES = 3                 # slices of each accumulator in the RTL
LATENCY = SLICES + 3       # edges from sampling a word to its output sample
Y_MIN, Y_MAX = -7, 8       # swing of a fourth-order MASH with exact cancellation


def encode(value):
    """MASH level -7..+8 -> 4-bit code (two's complement, +8 coded as 0b1000)."""
    value = np.asarray(value, dtype=np.int64)
    if np.any((value < Y_MIN) | (value > Y_MAX)):
        raise ValueError("MASH level outside -7..+8")
    return value & 0xF


def decode(code):
    """4-bit code -> MASH level: 0b1000 is +8, 0b1001..0b1111 are -7..-1."""
    code = np.asarray(code, dtype=np.int64)
    if np.any((code < 0) | (code > 15)):
        raise ValueError("MASH code outside 4 bits")
    return np.where(code == 8, 8, np.where(code > 8, code - 16, code))


def _delayed(seq, first):
    """seq[n-1], with `first` as the value before sample 0."""
    return np.concatenate(([first], seq[:-1]))


def mash_stages(x):
    """Every stage's sequences for words x[n], n >= 0, from the reset state:
    {"x", "e1", "y1", "s2", "c2", "s3", "c3", "Y"}."""
    x = np.asarray(x, dtype=np.int64)
    if x.ndim != 1 or x.size == 0 or np.any((x < 0) | (x >= MOD)):
        raise ValueError("words must be a non-empty 1-D sequence of 24-bit values")
    # stage 1: (1 - z^-1)^2 e1 = x (mod 2^24), with e1[-1] - e1[-2] = 1 and e1[-1] = 1
    d1 = (1 + np.cumsum(x)) % MOD                 # e1[n] - e1[n-1]
    e1 = (1 + np.cumsum(d1)) % MOD
    e1_1 = _delayed(e1, 1)                        # e1[n-1]
    e1_2 = _delayed(e1_1, 0)                      # e1[n-2]
    num = x + 2 * e1_1 - e1_2 - e1
    y1 = num // MOD
    assert np.all(num == y1 * MOD) and np.all((y1 >= -1) & (y1 <= 2))
    # stage 2 and stage 3: first-order accumulators, s[-1] = 1 after the reset fill
    s2 = (1 + np.cumsum(e1)) % MOD
    c2 = (_delayed(s2, 1) + e1) // MOD
    s3 = (1 + np.cumsum(s2)) % MOD
    c3 = (_delayed(s3, 1) + s2) // MOD
    # error cancellation, carries before sample 0 being 0
    n = x.size
    levels = y1 + np.convolve(c2, [1, -2, 1])[:n] + np.convolve(c3, [1, -3, 3, -1])[:n]
    return {"x": x, "e1": e1, "y1": y1, "s2": s2, "c2": c2, "s3": s3, "c3": c3, "Y": levels}


def mash_levels(x):
    """Output levels Y[n] (-7..+8) for words x[n], n >= 0, from the reset state."""
    return mash_stages(x)["Y"]


def mash211(word, nint_in, rst_n):
    """Cycle-true outputs of rtl/mash211.sv.

    word, nint_in, rst_n: the inputs sampled at clk edges 0, 1, ..., which must start
    with a reset edge (rst_n[0] == 0). Returns (y, nint_out): the 4-bit code of y and
    nint_out after each edge."""
    word = np.asarray(word, dtype=np.int64)
    nint_in = np.asarray(nint_in, dtype=np.int64)
    rst_n = np.asarray(rst_n, dtype=np.int64)
    if not (word.shape == nint_in.shape == rst_n.shape) or word.ndim != 1 or word.size == 0:
        raise ValueError("word, nint_in and rst_n must be equal, non-empty 1-D sequences")
    if rst_n[0] != 0:
        raise ValueError("the first edge must be a reset edge")
    y = np.zeros(word.size, dtype=np.int64)
    nint_out = np.zeros(word.size, dtype=np.int64)
    starts = np.nonzero(rst_n == 0)[0]
    ends = np.append(starts[1:], word.size)
    for k0, k1 in zip(starts, ends):
        j = np.arange(k1 - k0)
        levels = mash_levels(word[k0:k1])
        out = j >= LATENCY
        y[k0 + j[out]] = encode(levels[j[out] - LATENCY])
        nint_out[k0:k1] = nint_in[k0 + np.maximum(j - LATENCY, 0)]
    return y, nint_out


def modulus(nint, y, rst_n):
    """Cycle-true m of rtl/modulus.sv: nint and y are its inputs as they stand before each
    edge, rst_n as sampled at each edge; m after edge k is nint + decoded y (mod 64), or
    nint on a reset edge. Its asynchronous reset (m = 24 before the divider's first edges)
    is held released here."""
    nint = np.asarray(nint, dtype=np.int64)
    rst_n = np.asarray(rst_n, dtype=np.int64)
    return np.where(rst_n == 0, nint, (nint + decode(y)) % 64)


def channel(word, nint_in, rst_n):
    """The logic's whole clk_div path: mash211 into modulus, as in benches/cosim/loop_mash.sv.
    Inputs sampled at edges 0, 1, ... starting with a reset edge; the values before edge 0
    are taken as those of a reset held before it. Returns (y, nint_out, m) after each edge."""
    y, nint_out = mash211(word, nint_in, rst_n)
    before_nint = np.concatenate(([nint_in[0]], nint_out[:-1]))
    before_y = np.concatenate(([0], y[:-1]))
    return y, nint_out, modulus(before_nint, before_y, rst_n)


def m_sequence(word, nint, n):
    """The moduli M after each of n clk_div edges for a constant channel (word, nint),
    reset held until edge 0 and released after it."""
    rst_n = np.ones(n, dtype=np.int64)
    rst_n[0] = 0
    return channel(np.full(n, word), np.full(n, nint), rst_n)[2]
