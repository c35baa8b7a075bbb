# =============================================================================
# measure.py: measurements on simulated waveforms
# =============================================================================

import numpy as np


class MeasureError(ValueError):
    """A waveform that does not hold what the measurement needs."""


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses `level` (rising or falling), by linear interpolation."""
    t = np.asarray(t, float)
    d = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, start, stop, level=0.0):
    """Mean frequency of v between start and stop from its rising crossings: (n-1)/(t_last - t_first)."""
    edges = crossings(t, v, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycles_between(edges, t0, t1):
    """Fractional number of cycles of a clock with rising `edges` between times t0 and t1,
    interpolating linearly in phase between the edges around each end."""
    edges = np.asarray(edges, float)
    if len(edges) < 2 or t0 < edges[0] or t1 > edges[-1] or t1 <= t0:
        raise MeasureError("the window is not covered by the clock's edges")

    def phase(t):
        k = np.searchsorted(edges, t, side="right") - 1
        k = min(max(k, 0), len(edges) - 2)
        return k + (t - edges[k]) / (edges[k + 1] - edges[k])

    return phase(t1) - phase(t0)


def freq_error_ppm(vco_edges, ref_edges, window, ratio):
    """Frequency error of a locked loop, Epicycle-Tx architecture, section Rows (R10): VCO cycles
    counted from the oscillator's own edges between the last `window`+1 reference edges, against
    window x ratio (the moduli commanded over those cycles less their MASH residue). Magnitude, ppm."""
    ref_edges = np.asarray(ref_edges, float)
    if len(ref_edges) < window + 1:
        raise MeasureError(f"{len(ref_edges)} reference edges, fewer than the window's {window + 1}")
    t0, t1 = ref_edges[-window - 1], ref_edges[-1]
    n_vco = cycles_between(vco_edges, t0, t1)
    expected = window * ratio
    return abs(n_vco - expected) / expected * 1e6


def spectrum_slope(seq, points, f_lo, f_hi):
    """Slope in dB/decade of the power spectrum of the first `points` samples of `seq`:
    mean removed, Hanning window, FFT, least-squares line of 10 log10 |X|^2 against
    log10 f over f/fclk from f_lo to f_hi (both in cycles per sample)."""
    seq = np.asarray(seq, float)
    if seq.ndim != 1 or seq.size < points:
        raise MeasureError(f"{seq.size} samples, the slope needs {points}")
    if not 0 < f_lo < f_hi <= 0.5:
        raise MeasureError(f"band {f_lo:g} to {f_hi:g} is not within 0 to 0.5 of the clock")
    x = seq[:points] - seq[:points].mean()
    power = np.abs(np.fft.rfft(x * np.hanning(points))) ** 2
    f = np.arange(power.size) / points
    band = (f >= f_lo) & (f <= f_hi)
    if band.sum() < 10:
        raise MeasureError("fewer than 10 FFT bins in the band")
    if np.any(power[band] <= 0):
        raise MeasureError("the spectrum holds no power somewhere in the band")
    slope, _ = np.polyfit(np.log10(f[band]), 10 * np.log10(power[band]), 1)
    return slope


def sum_error(levels, points, mean):
    """|sum of the first `points` samples of `levels` - points x mean|: how far a
    modulator's output sum is from the sum its input asks for."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or levels.size < points or points < 1:
        raise MeasureError(f"{levels.size} samples, the sum needs {points}")
    return abs(levels[:points].sum() - points * mean)


def tone_amplitude(t, v, f, start, periods, points=64):
    """Amplitude (peak) of the component of v at frequency f, over a whole number of its
    periods from `start`: v is resampled uniformly (linear interpolation), a straight line is
    removed (a slow drift is not a tone), and the single-bin DFT is taken."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if periods < 1 or int(periods) != periods:
        raise MeasureError("the window must be a whole number of periods")
    stop = start + periods / f
    if len(t) < 2 or start < t[0] or stop > t[-1]:
        raise MeasureError(f"the record ({t[0] if len(t) else 0:g} to {t[-1] if len(t) else 0:g} s) "
                           f"does not cover {start:g} to {stop:g} s")
    n = int(periods) * points
    ts = start + np.arange(n) / (points * f)
    vs = np.interp(ts, t, v)
    vs = vs - np.polyval(np.polyfit(ts - start, vs, 1), ts - start)
    return 2.0 * abs(np.sum(vs * np.exp(-2j * np.pi * f * ts))) / n


def fm_spur_dbc(kvco, amplitude, fm):
    """Sideband of narrowband FM, dBc: a control ripple of peak `amplitude` (V) at fm (Hz) on an
    oscillator of gain kvco (Hz/V) gives beta = kvco A / fm and each sideband beta / 2."""
    if not (np.isfinite(amplitude) and amplitude > 0 and kvco > 0 and fm > 0):
        raise MeasureError(f"no spur from amplitude {amplitude!r}, kvco {kvco!r}, fm {fm!r}")
    return 20.0 * np.log10(kvco * amplitude / (2.0 * fm))


def window_error(v, i, lo, hi, mid):
    """Largest |I(v) / I(mid) - 1| over lo <= v <= hi of a swept current (a share, not %):
    the sweep must cover the window, and I(mid) is interpolated."""
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    if len(v) < 3 or v.min() > lo or v.max() < hi or not lo <= mid <= hi:
        raise MeasureError(f"the sweep does not cover {lo:g} to {hi:g} V")
    order = np.argsort(v)
    v, i = v[order], i[order]
    ref = np.interp(mid, v, i)
    if ref == 0 or not np.isfinite(ref):
        raise MeasureError("no current at the middle of the window")
    inside = (v >= lo) & (v <= hi)
    ends = np.interp([lo, hi], v, i)
    return float(max(np.max(np.abs(i[inside] / ref - 1)), np.max(np.abs(ends / ref - 1))))


def band_table(v, f, lo=0.35, mid=0.6, hi=0.85):
    """Figures of an oscillator's band table (Epicycle-Tx architecture, section Rows; R1, R8).
    v: control voltages of the sweep (ascending, a common grid); f: array [band, level] of
    frequencies, band code up = frequency up. lo, mid, hi must be points of the grid.
    Returns a dict:
      f_low, f_high   f of band 0 at lo and of the last band at hi;
      overlap_min     min over adjacent bands k, k+1 of (f_k(hi) - f_k+1(lo)) / min(span_k, span_k+1),
                      span = f(hi) - f(lo);
      span_steps_min  min over adjacent bands of min(span_k, span_k+1) / (f_k+1(mid) - f_k(mid));
      kvco_dev        largest |local slope / secant - 1| over the window, every band (a share):
                      local slopes between neighbouring grid points from lo to hi, secant (f(hi) - f(lo)) / (hi - lo);
      step_max_lsb    largest bank step in capacitance terms (1/f^2 at mid) over the mean step."""
    v = np.asarray(v, float)
    f = np.asarray(f, float)
    if f.ndim != 2 or f.shape[0] < 2 or f.shape[1] != v.size or not np.all(np.isfinite(f)):
        raise MeasureError(f"a band table needs at least two bands of {v.size} finite levels")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("the control voltages are not ascending")

    def index(x):
        k = int(np.argmin(np.abs(v - x)))
        if abs(v[k] - x) > 1e-6:
            raise MeasureError(f"{x:g} V is not a level of the sweep")
        return k

    i_lo, i_mid, i_hi = index(lo), index(mid), index(hi)
    span = f[:, i_hi] - f[:, i_lo]
    if np.any(span <= 0):
        raise MeasureError("a band whose frequency does not rise over the window")
    narrower = np.minimum(span[:-1], span[1:])
    overlap = (f[:-1, i_hi] - f[1:, i_lo]) / narrower
    step = f[1:, i_mid] - f[:-1, i_mid]
    if np.any(step <= 0):
        raise MeasureError("band code up does not raise the frequency at every step")
    secant = span / (hi - lo)
    local = np.diff(f[:, i_lo:i_hi + 1], axis=1) / np.diff(v[i_lo:i_hi + 1])
    dev = np.abs(local / secant[:, None] - 1)
    cap = 1.0 / f[:, i_mid] ** 2
    cstep = cap[:-1] - cap[1:]
    return {"f_low": f[0, i_lo], "f_high": f[-1, i_hi], "overlap_min": float(overlap.min()),
            "span_steps_min": float((narrower / step).min()), "kvco_dev": float(dev.max()),
            "step_max_lsb": float(cstep.max() / cstep.mean())}


def duty_error_pct(t, v, start, stop):
    """|high time / period - 0.5| x 100 of v about zero, from interpolated rising and falling
    crossings between start and stop, averaged over the whole cycles there (a magnitude, %)."""
    rise = crossings(t, v, 0.0, rising=True)
    fall = crossings(t, v, 0.0, rising=False)
    rise = rise[(rise >= start) & (rise <= stop)]
    fall = fall[(fall >= start) & (fall <= stop)]
    if len(rise) < 3 or len(fall) < 2:
        raise MeasureError(f"{len(rise)} rising and {len(fall)} falling crossings: too few for a duty cycle")
    period = (rise[-1] - rise[0]) / (len(rise) - 1)
    high = []
    for r0, r1 in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > r0) & (fall < r1)]
        if len(inside) != 1:
            raise MeasureError("a cycle without exactly one falling crossing")
        high.append(inside[0] - r0)
    return abs(np.mean(high) / period - 0.5) * 100.0


def swing_pp(t, v, start, stop):
    """Mean peak-to-peak of v over the whole cycles (rising crossings of v about its mean)
    between start and stop: each cycle's max - min, averaged."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    window = (t >= start) & (t <= stop)
    if window.sum() < 8:
        raise MeasureError("the record does not cover the window")
    edges = crossings(t[window], v[window], float(np.mean(v[window])))
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} cycles between {start:g} and {stop:g} s")
    pp = []
    for e0, e1 in zip(edges[:-1], edges[1:]):
        cycle = v[(t >= e0) & (t < e1)]
        pp.append(cycle.max() - cycle.min())
    return float(np.mean(pp))


def cycle_counts(in_edges, out_edges):
    """Cycles of an input clock in each output cycle of a divider: for each pair of
    consecutive rising out_edges, the input clock's interpolated cycles between them
    (cycles_between), rounded to whole cycles, and each one's distance from its whole
    number (a divider with a steady delay gives distances near 0). Raises when there are
    fewer than two output edges or the input edges do not cover them."""
    out = np.asarray(out_edges, float)
    if len(out) < 2:
        raise MeasureError(f"{len(out)} output edges: no whole output cycle")
    frac = np.array([cycles_between(in_edges, t0, t1) for t0, t1 in zip(out[:-1], out[1:])])
    counts = np.rint(frac).astype(np.int64)
    return counts, np.abs(frac - counts)


def high_times(t, v, level):
    """Length of each high pulse of v: from each rising crossing of `level` to the next
    falling one. A record that ends high drops its last pulse; no whole pulse raises."""
    rise = crossings(t, v, level, rising=True)
    fall = crossings(t, v, level, rising=False)
    widths = []
    for r in rise:
        after = fall[fall > r]
        if len(after):
            widths.append(after[0] - r)
    if not widths:
        raise MeasureError("no whole high pulse in the record")
    return np.array(widths)


def edge_delays(from_edges, to_edges, limit):
    """For each edge of from_edges, the delay to the first edge of to_edges after it.
    Every delay must be under `limit`: a missing or late answer raises, as does an empty input."""
    a = np.asarray(from_edges, float)
    b = np.asarray(to_edges, float)
    if len(a) == 0:
        raise MeasureError("no edges to measure a delay from")
    k = np.searchsorted(b, a, side="right")
    if np.any(k >= len(b)):
        raise MeasureError("an edge without an answering edge after it")
    delay = b[k] - a
    if np.any(delay > limit):
        raise MeasureError(f"a delay of {delay.max():.4g} s, over the limit {limit:.4g} s")
    return delay


def capture_window(closes, rises, falls):
    """(setup, hold) of a latch that must catch each high pulse at exactly one closing edge:
    setup = closing edge - pulse rise; hold = the smaller of pulse fall - closing edge and
    pulse rise - the closing edge before it. Smallest of each over the pulses that have a
    closing edge before them; a pulse that holds no closing edge, or two, raises."""
    c = np.sort(np.asarray(closes, float))
    r = np.asarray(rises, float)
    f = np.asarray(falls, float)
    setup, hold = [], []
    for a in r[r > c[0]] if len(c) else []:
        later = f[f > a]
        if len(later) == 0:
            break                                 # the record ends inside the pulse
        b = later[0]
        inside = c[(c > a) & (c < b)]
        if len(inside) != 1:
            raise MeasureError(f"the pulse at {a:.6g} s holds {len(inside)} closing edges, not one")
        setup.append(inside[0] - a)
        hold.append(min(b - inside[0], a - c[c < a][-1]))
    if not setup:
        raise MeasureError("no whole pulse after a closing edge")
    return min(setup), min(hold)


def settle_time(t, v, t0, tol, hold):
    """Time from t0 until v stays within `tol` of its final value, the mean of the last `hold`
    seconds of the record. That last stretch must itself stay within tol / 4 of its mean (a
    record still moving has no final value), and the record must reach past t0 + hold."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if len(t) < 3 or t[-1] - hold <= t0 or t[0] > t0:
        raise MeasureError(f"the record does not cover {t0:g} s and a {hold:g} s hold after it")
    last = t >= t[-1] - hold
    final = float(np.mean(v[last]))
    if np.max(np.abs(v[last] - final)) > tol / 4:
        raise MeasureError(f"still moving over the last {hold:g} s: no final value")
    after = t >= t0
    outside = np.nonzero(np.abs(v[after] - final) > tol)[0]
    if len(outside) == 0:
        return 0.0
    return float(t[after][min(outside[-1] + 1, np.count_nonzero(after) - 1)] - t0)


def dac_error(codes, volts, offset, step):
    """(largest |v - (offset + step x code)|, largest |step between adjacent codes - step|) of
    a DAC's measured transfer. Needs at least two codes, each listed once; the second figure
    counts only codes one apart."""
    codes = np.asarray(codes, int)
    volts = np.asarray(volts, float)
    if len(codes) < 2 or len(codes) != len(volts) or len(set(codes.tolist())) != len(codes):
        raise MeasureError("a DAC transfer needs two or more distinct codes, one value each")
    if not np.all(np.isfinite(volts)):
        raise MeasureError("a DAC output with no value")
    order = np.argsort(codes)
    codes, volts = codes[order], volts[order]
    err = float(np.max(np.abs(volts - (offset + step * codes))))
    adjacent = np.diff(codes) == 1
    if not np.any(adjacent):
        raise MeasureError("no two adjacent codes: no step to measure")
    dnl = float(np.max(np.abs(np.diff(volts)[adjacent] - step)))
    return err, dnl


def tracking_error(values, design):
    """Largest |x / design - 1| over a set of measured values (a share, not %)."""
    values = np.asarray(values, float)
    if len(values) == 0 or not np.all(np.isfinite(values)) or not design > 0:
        raise MeasureError("no values, or no design value, to track")
    return float(np.max(np.abs(values / design - 1)))


def start_time(t, v, t_on, t0, t1, share=0.9):
    """Time from t_on until the running peak of |v| after t_on first reaches `share` of the
    largest |v| between t0 and t1 (the settled value). Anything before t_on is ignored."""
    t = np.asarray(t, float)
    v = np.abs(np.asarray(v, float))
    if len(t) != len(v) or not t0 < t1 or not t_on <= t0 or t[-1] < t1:
        raise MeasureError("the record does not cover the settled window")
    window = (t >= t0) & (t <= t1)
    if not np.any(window) or not np.all(np.isfinite(v)):
        raise MeasureError("no samples, or no value, in the settled window")
    final = float(np.max(v[window]))
    if final <= 0:
        raise MeasureError("nothing started: the settled value is zero")
    peak = np.maximum.accumulate(np.where(t >= t_on, v, 0.0))
    reached = t[(t >= t_on) & (peak >= share * final)]
    return float(reached[0] - t_on)


def count_states(t, clock, outputs, level, skip):
    """A counter's behaviour from its record. Returns (states, delays, latest): one period of
    the code its outputs hold after successive rising clock edges, from edge `skip` on (each
    read just before the next edge), and for each output the mean and the latest time from
    a rising clock edge to that output's crossings of `level` after it. Raises when the codes
    do not repeat over two periods, an output is mid-swing when read, or an output never
    changes."""
    t = np.asarray(t, float)
    edges = crossings(t, clock, level)
    if len(edges) < skip + 3:
        raise MeasureError(f"{len(edges)} rising clock edges, too few after skipping {skip}")
    period = np.median(np.diff(edges))
    reads = edges[skip + 1:] - 0.02 * period
    swing = max(float(np.ptp(np.asarray(v, float))) for v in outputs)
    if swing <= 0:
        raise MeasureError("the outputs never move")
    codes = []
    for when in reads:
        code = 0
        for bit, v in enumerate(outputs):
            value = float(np.interp(when, t, v))
            if abs(value - level) < 0.25 * swing:
                raise MeasureError(f"output {bit} is mid-swing {when:.4g} s, just before an edge")
            code |= int(value > level) << bit
        codes.append(code)
    length = next((p for p in range(1, len(codes) // 2 + 1)
                   if all(codes[k] == codes[k + p] for k in range(len(codes) - p))), None)
    if length is None:
        raise MeasureError(f"the codes {codes} do not repeat over two periods")
    delays, latest = [], []
    for bit, v in enumerate(outputs):
        changes = np.sort(np.concatenate([crossings(t, v, level, rising=True),
                                          crossings(t, v, level, rising=False)]))
        changes = changes[changes > edges[skip]]
        if len(changes) == 0:
            raise MeasureError(f"output {bit} never changes after edge {skip}")
        before = edges[np.searchsorted(edges, changes, side="right") - 1]
        delays.append(float(np.mean(changes - before)))
        latest.append(float(np.max(changes - before)))
    return codes[:length], delays, latest


def running_count_errors(steps, edges, lag):
    """Samples at which a sampled count, summed from its steps, has drifted by more than one
    from the clock edges counted: steps[j] is the count's step read after sample j, covering
    samples j - lag - 1 to j - lag; edges[k] is the clock edges before sample k."""
    steps = np.asarray(steps, np.int64)
    edges = np.asarray(edges, np.int64)
    if lag < 0 or len(steps) != len(edges) or len(edges) < lag + 3:
        raise MeasureError(f"{len(steps)} steps and {len(edges)} edge counts at lag {lag}")
    counted = np.cumsum(steps[lag + 1:])
    wanted = edges[1:len(counted) + 1] - edges[0]
    return int(np.sum(np.abs(counted - wanted) > 1))
