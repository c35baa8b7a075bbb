# =============================================================================
# loopmeasure.py: the loop bench's calibration arithmetic and measurements
# =============================================================================

import numpy as np

from benches.measure import MeasureError

BANDS          = 32
ICP_NOMINAL    = 190e-6       # at Kvco 100 MHz/V and N 25
KVCO_NOMINAL   = 100e6
ICP_UNIT       = 12.5e-6
VFORCE_ZERO    = 0.30         # vforce DAC: 0.30 V + 10 mV x code
VFORCE_STEP    = 0.010
CODES          = 64


# -----------------------------------------------------------------------------
# Calibration, as the logic does it
# -----------------------------------------------------------------------------

def band_search(frequency_at, target, bands=BANDS):
    """Binary search at 0.6 V for the highest band not above the target, then the nearer of
    that band and the next. frequency_at(band) gives a band's frequency at 0.6 V; each band is
    asked for once. Returns (band, {band: frequency} of the bands asked)."""
    asked = {}

    def f(band):
        if band not in asked:
            asked[band] = float(frequency_at(band))
            if not np.isfinite(asked[band]) or asked[band] <= 0:
                raise MeasureError(f"band {band} gave no frequency")
        return asked[band]

    low, high = 0, bands - 1
    while low < high:
        mid = (low + high + 1) // 2
        if f(mid) <= target:
            low = mid
        else:
            high = mid - 1
    band = low
    if band < bands - 1 and abs(f(band + 1) - target) < abs(f(band) - target):
        band += 1
    return band, asked


def lock_point(levels, freqs, target):
    """Predicted lock voltage and local gain from three counts in the chosen band: the
    parabola through them, its root nearest the middle level, and its slope there.
    Returns (vlock, kvco, coefficients high order first)."""
    v = np.asarray(levels, float)
    f = np.asarray(freqs, float)
    if v.shape != (3,) or f.shape != (3,) or not np.all(np.isfinite(f)):
        raise MeasureError("the lock point needs three finite counts")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("the count levels are not ascending")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the frequency does not rise with vctrl over the counts")
    coeffs = np.polyfit(v, f, 2)
    roots = np.roots(coeffs - np.array([0.0, 0.0, target]))
    roots = roots[np.abs(roots.imag) < 1e-12].real
    inside = roots[(roots >= VFORCE_ZERO) & (roots <= VFORCE_ZERO + VFORCE_STEP * (CODES - 1))]
    if inside.size == 0:
        raise MeasureError(f"the chosen band does not reach {target / 1e9:.6f} GHz within the force range")
    vlock = float(inside[np.argmin(np.abs(inside - v[1]))])
    kvco = float(np.polyval(np.polyder(coeffs), vlock))
    if kvco <= 0:
        raise MeasureError(f"the local gain at {vlock:.3f} V is not positive")
    return vlock, kvco, coeffs


def pump_code(kvco):
    """Pump code that scales the current with N / Kvco: Icp = 12.5 uA x (code + 1)."""
    if not kvco > 0:
        raise MeasureError(f"no pump code for a gain of {kvco!r} Hz/V")
    code = int(round(ICP_NOMINAL * (KVCO_NOMINAL / kvco) / ICP_UNIT)) - 1
    if not 0 <= code < CODES:
        raise MeasureError(f"pump code {code} for {kvco / 1e6:.4g} MHz/V is outside 0 to 63")
    return code


def vforce_code(vlock):
    """The force DAC's code nearest the predicted lock voltage."""
    code = int(round((vlock - VFORCE_ZERO) / VFORCE_STEP))
    if not 0 <= code < CODES:
        raise MeasureError(f"no force code for {vlock:.4f} V")
    return code


def oscillator_table(coeffs, low=0.2, high=1.0, step=0.025):
    """Control voltages and frequencies of the fitted tuning curve for a d_osc table."""
    v = np.round(np.arange(low, high + step / 2, step), 6)
    f = np.polyval(coeffs, v)
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the fitted tuning curve is not monotonic over the table")
    return v, f


# -----------------------------------------------------------------------------
# Loop measurements
# -----------------------------------------------------------------------------

def _edges(name, edges, least):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"{edges.size} {name} edges, fewer than the {least} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"the {name} edges are not strictly increasing")
    return edges


def phase_at(edges, when):
    """The clock's phase in cycles at each time of `when`, counted from its first edge and
    interpolated between the edges around each time."""
    edges = _edges("clock", edges, 2)
    when = np.atleast_1d(np.asarray(when, float))
    if np.any(when < edges[0]) or np.any(when >= edges[-1]):
        raise MeasureError("a time outside the clock's record")
    k = np.searchsorted(edges, when, side="right") - 1
    return k + (when - edges[k]) / (edges[k + 1] - edges[k])


def reference_window(ref_edges, start, periods):
    """The first reference edge at or after `start` and the one `periods` later, checking
    that every period between them is within 1 % of their mean."""
    ref = _edges("reference", ref_edges, 2)
    first = int(np.searchsorted(ref, start, side="left"))
    if first + periods >= ref.size:
        raise MeasureError(f"the reference record ends before {periods} periods after {start:.4g} s")
    span = np.diff(ref[first:first + periods + 1])
    if np.any(np.abs(span / span.mean() - 1) > 0.01):
        raise MeasureError("the reference periods in the window are not uniform")
    return ref[first], ref[first + periods]


def freq_error_ppm(vco_edges, ref_edges, start, periods, ratio):
    """Signed frequency error of the oscillator, ppm: its phase advance between the reference
    edge at `start` and the one `periods` later, from its interpolated edges, against
    periods x ratio. Every oscillator period in the window must lie within 10 % of their
    median, so that a gap in the record fails."""
    vco = _edges("oscillator", vco_edges, 3)
    t0, t1 = reference_window(ref_edges, start, periods)
    inside = vco[(vco >= t0) & (vco <= t1)]
    if inside.size < 3:
        raise MeasureError("no oscillator edges in the window")
    span = np.diff(inside)
    if np.any(np.abs(span / np.median(span) - 1) > 0.1):
        raise MeasureError("the oscillator record has a gap in the window")
    cycles = np.diff(phase_at(vco, [t0, t1]))[0]
    expected = periods * ratio
    return (cycles - expected) / expected * 1e6


def mean_offset(div_edges, ref_edges, start, stop):
    """Mean divider-minus-reference time over the reference edges from start to stop: each
    reference edge paired with the divider edge nearest it, which must lie within half of a
    reference period. Positive when the reference leads."""
    ref = _edges("reference", ref_edges, 2)
    div = _edges("divider", div_edges, 2)
    period = float(np.median(np.diff(ref)))
    chosen = ref[(ref >= start) & (ref <= stop)]
    if chosen.size == 0:
        raise MeasureError("no reference edge in the window")
    k = np.clip(np.searchsorted(div, chosen), 1, div.size - 1)
    nearest = np.where(np.abs(div[k] - chosen) < np.abs(div[k - 1] - chosen), div[k], div[k - 1])
    offset = nearest - chosen
    if np.any(np.abs(offset) > period / 2):
        raise MeasureError("a reference edge without a divider edge within half a period")
    return float(offset.mean())


def window_mean(t, v, start, stop):
    """Time average of v over start to stop, from the points inside the window."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("the record's time and value columns do not match")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    t, v = t[inside], v[inside]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


# -----------------------------------------------------------------------------
# Release cycle
# -----------------------------------------------------------------------------

def release_margin(div_edges, ref_edges, release):
    """The first divider edge after `release` less the first reference edge after it, which
    opens that edge's cycle. Negative when the divider edge leads, so that the PFD sees it
    with no reference edge of its own. Both records must reach past the divider edge, and the
    divider edge must come before the second reference edge after the release."""
    ref = _edges("reference", ref_edges, 1)
    div = _edges("divider", div_edges, 1)
    div = div[div > release]
    ref = ref[ref > release]
    if div.size == 0:
        raise MeasureError(f"no divider edge after the release at {release:.6g} s")
    if ref.size == 0 or ref[-1] <= div[0]:
        raise MeasureError("the reference record ends before the first divider edge after the release")
    margin = div[0] - ref[0]
    if ref.size > 1 and div[0] > ref[1]:
        raise MeasureError("two reference edges after the release before the first divider edge")
    return float(margin)


def release_cycle(div_edges, ref_edges, falls, least):
    """The first of the candidate release times `falls` whose release_margin is at least
    `least`: (release time, its margin). A candidate the records cannot decide fails."""
    for fall in np.atleast_1d(np.asarray(falls, float)):
        margin = release_margin(div_edges, ref_edges, fall)
        if margin >= least:
            return float(fall), margin
    raise MeasureError(f"no release among {np.size(falls)} candidates leaves the divider "
                       f"{least * 1e9:.3g} ns behind its reference edge")
