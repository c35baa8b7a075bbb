# ==============================================================================
# oscnoise.py: oscillator phase noise estimate from its ISF
# ==============================================================================
"""Estimated phase noise of the transistor oscillator at one band and vctrl.

Every figure here is an estimate from simulated sensitivities and device noise: ngspice has
no periodic noise analysis and its devices are silent in transient. The impulse sensitivity
function comes from small charge kicks into the tank node tp in one transient, the device
noise from .noise with every node held at the settled cycle's voltages at several phases.
"""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
import vco  # noqa: E402
from measure import crossings  # noqa: E402

# ---- settings ----------------------------------------------------------------
# Gamma_dc is a small difference of large steps: at 50 steps a cycle it read 0.011 and at
# 100 steps 0.0003, so the kicks run at 100.
STEPS_A_CYCLE = 100          # of the top band's cycle
SETTLE        = 10e-9        # start-up kick to the first ISF kick
SAMPLE_SPAN   = 1.5e-9       # settled record before SETTLE that the noise deck samples
PRE           = 3e-9         # unkicked record before the first ISF kick
SPACING       = 16           # cycles from one kick to the next
SKIP          = 8            # cycles after a kick left out while the amplitude recovers
STEPS         = 24           # kick phases across the period
KICK_SHARE    = 0.015        # kick charge over q_max
DOUBLE_AT     = (0, 6, 12, 18)     # phase steps kicked again with twice the charge
NULL_AT       = (3, 15)            # phase steps of windows with no kick
RISE          = 1e-12        # kick pulse edges
FLAT          = 2e-12        # kick pulse top: charge = current x (FLAT + RISE)
NOISE_PHASES  = 24           # bias points across the cycle
NOISE_BAND    = (1e3, 20e6)      # low-frequency .noise sweep, to the jitter band's top
HOLD          = "1k"         # H: holds a node at DC, open at every noise frequency
LINEARITY_MAX = 0.1          # |Gamma(2q) - Gamma(q)| / Gamma_max, Gamma(q) read at 2q's phase
FLOOR_MAX     = 0.05         # null window's phase over one kick's, as a share of Gamma_max
RECOVERED     = 0.01         # amplitude before a kick against the settled one
FLICKER_FIT   = 0.5          # largest |fit / record - 1| of the A + B / f fit
OFFSETS       = (100e3, 1e6)


class OscNoiseError(spicerun.BenchError):
    """A phase noise measurement that did not give its result."""


# ==============================================================================
# ISF from zero crossings
# ==============================================================================

def _rising_sequence(edges):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise OscNoiseError("the crossings are not a rising sequence of times")
    gaps = np.diff(edges)
    typical = np.median(gaps)
    if np.any(np.abs(gaps / typical - 1) > 0.2):
        worst = int(np.argmax(np.abs(gaps / typical - 1)))
        raise OscNoiseError(f"a cycle of {gaps[worst] * 1e12:.1f} ps against {typical * 1e12:.1f} ps "
                            f"at {edges[worst] * 1e9:.3f} ns: a crossing is lost or extra")
    return edges


def phase_steps(edges, kicks, skip=SKIP, least=3):
    """Phase of each kick and the phase step it left, from rising crossings `edges` of the
    tank's differential voltage and the kick times `kicks`.

    The record holds a window before the first kick and one after each. A window's
    crossings, less the first `skip` cycles after its kick, are fitted together with the
    next window's as one period and an intercept each; the step is the change of intercept,
    as phase advance (edges earlier give a positive step). The kick's phase is its time
    after the rising crossing of the fit before it, over the period. Returns arrays
    (phase 0 to 2 pi, step rad, period s)."""
    edges = _rising_sequence(edges)
    kicks = np.asarray(kicks, float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise OscNoiseError("the kick times are not a rising sequence")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise OscNoiseError("the record does not reach both sides of every kick")

    # windows: cycle index and time of each crossing kept
    index = np.arange(edges.size)
    bounds = np.concatenate(([edges[0] - 1.0], kicks, [edges[-1] + 1.0]))
    windows = []
    for k in range(kicks.size + 1):
        inside = (edges > bounds[k]) & (edges < bounds[k + 1])
        if k > 0:
            first = np.nonzero(inside)[0]
            inside[first[:skip]] = False
        if np.count_nonzero(inside) < least:
            raise OscNoiseError(f"window {k} holds {np.count_nonzero(inside)} crossings past its "
                                f"recovery, under {least}: the record is truncated or too short")
        windows.append((index[inside], edges[inside]))

    phases, steps, periods = [], [], []
    for k, kick in enumerate(kicks):
        (n0, t0), (n1, t1) = windows[k], windows[k + 1]
        n = np.concatenate((n0, n1)).astype(float)
        design = np.column_stack((n, np.r_[np.ones(n0.size), np.zeros(n1.size)],
                                  np.r_[np.zeros(n0.size), np.ones(n1.size)]))
        (period, before, after), *_ = np.linalg.lstsq(design, np.concatenate((t0, t1)), rcond=None)
        if not period > 0:
            raise OscNoiseError(f"kick {k}: the fit gives no period")
        steps.append(-2 * math.pi * (after - before) / period)
        phases.append(2 * math.pi * (((kick - before) / period) % 1.0))
        periods.append(period)
    return np.array(phases), np.array(steps), np.array(periods)


def isf_samples(step, share):
    """Gamma of each window: its phase step (rad) over its kick's charge as a share of
    q_max; nan where no kick was given."""
    step, share = np.asarray(step, float), np.asarray(share, float)
    if step.shape != share.shape or np.any(share < 0):
        raise OscNoiseError("the steps and the kicks' charges do not pair up")
    gamma = np.full(step.shape, np.nan)
    kicked = share > 0
    gamma[kicked] = step[kicked] / share[kicked]
    return gamma


def periodic_mean(phase, values):
    """Mean over one period of samples at phases `phase` (rad), trapezoidal, wrapping round."""
    phase, values = np.asarray(phase, float), np.asarray(values, float)
    if phase.shape != values.shape or phase.size < 3 or not np.all(np.isfinite(values)):
        raise OscNoiseError("the samples and their phases do not pair up, or fewer than three")
    order = np.argsort(phase % (2 * math.pi))
    p = phase[order] % (2 * math.pi)
    v = values[order]
    if np.any(np.diff(p) <= 0):
        raise OscNoiseError("two samples at the same phase")
    p = np.concatenate((p, [p[0] + 2 * math.pi]))
    v = np.concatenate((v, [v[0]]))
    return float(np.trapezoid(v, p) / (2 * math.pi))


def periodic_interp(phase, grid, values):
    """Values on a periodic grid (rad) read at `phase`, linear, wrapping round."""
    grid = np.asarray(grid, float) % (2 * math.pi)
    order = np.argsort(grid)
    g = np.concatenate((grid[order] - 2 * math.pi, grid[order], grid[order] + 2 * math.pi))
    v = np.tile(np.asarray(values, float)[order], 3)
    return np.interp(np.asarray(phase, float) % (2 * math.pi), g, v)


def isf_figures(phase, gamma):
    """(Gamma_rms, Gamma_dc) of an ISF sampled at `phase`."""
    gamma = np.asarray(gamma, float)
    return math.sqrt(periodic_mean(phase, gamma ** 2)), periodic_mean(phase, gamma)


# ==============================================================================
# Device noise and the phase noise formula
# ==============================================================================

def flicker_fit(freq, density, tol=FLICKER_FIT):
    """(white, coefficient) of a current spectrum density (A^2/Hz) fitted as white +
    coefficient / f, each point weighed by its own size. A spectrum that strays from that
    form by more than `tol`, or gives a negative term, fails."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.shape != density.shape or freq.size < 3 or not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise OscNoiseError("the noise record holds fewer than three positive numbers")
    design = np.column_stack((1 / density, 1 / (freq * density)))
    (white, coefficient), *_ = np.linalg.lstsq(design, np.ones(freq.size), rcond=None)
    if not (white > 0 and coefficient >= 0):
        raise OscNoiseError(f"the noise does not fit white + flicker ({white:g}, {coefficient:g})")
    error = float(np.max(np.abs((white + coefficient / freq) / density - 1)))
    if error > tol:
        raise OscNoiseError(f"the noise strays {100 * error:.0f} % from white + flicker")
    return float(white), float(coefficient)


def phase_noise_dbc(f, terms, q_max):
    """L(f), dBc/Hz, in Hajimiri's form: sum of weight x density over `terms` divided by
    2 q_max^2 (2 pi f)^2. A term is (squared effective ISF, density in A^2/Hz or a function
    of f giving it): Gamma_rms^2 with the white density, Gamma_dc^2 with the density at the
    offset itself for up-converted flicker."""
    f = np.asarray(f, float)
    if np.any(f <= 0) or not q_max > 0 or not terms:
        raise OscNoiseError("offsets and q_max must be positive and one noise term given")
    current = sum(weight * (density(f) if callable(density) else density) for weight, density in terms)
    return 10 * np.log10(current / (2 * q_max ** 2 * (2 * math.pi * f) ** 2))


def effective_terms(phase, gamma, bias_phase, white, low_white, flicker):
    """Noise terms of phase_noise_dbc from the ISF at `phase` and the densities at the bias
    points `bias_phase`: each density's modulating function alpha = sqrt(density / its
    largest) scales the ISF. Noise at the carrier's harmonics weighs as the effective ISF's
    rms less its mean; the low-frequency density (white and flicker / f) weighs as the
    square of its own effective mean."""
    def alpha(density):
        density = np.asarray(density, float)
        return np.sqrt(periodic_interp(phase, bias_phase, density / density.max()))

    carrier = gamma * alpha(white)
    weight_white = periodic_mean(phase, carrier ** 2) - periodic_mean(phase, carrier) ** 2
    dc_low = periodic_mean(phase, gamma * alpha(low_white))
    dc_flicker = periodic_mean(phase, gamma * alpha(flicker))
    top = float(np.max(flicker))
    return ([(weight_white, float(np.max(white))), (dc_low ** 2, float(np.max(low_white))),
             (dc_flicker ** 2, lambda f: top / f)],
            math.sqrt(periodic_mean(phase, carrier ** 2)), dc_flicker)


def corner_hz(terms):
    """Offset at which the flicker term (the last, a function of f) meets the others."""
    flat = sum(weight * density for weight, density in terms[:-1])
    weight, density = terms[-1]
    return weight * density(1.0) / flat


# ==============================================================================
# Decks
# ==============================================================================

def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    hit = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not hit:
        raise OscNoiseError(f"'{text}' is not a SPICE value")
    return float(hit.group(1)) * scale.get(hit.group(2), 1.0)


def coil_inductance(netlist):
    """Differential inductance of subcircuit coil: its inductors in series from a to b."""
    inside = re.search(r"^\.subckt\s+coil\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not inside:
        raise OscNoiseError("the netlist holds no subcircuit coil")
    values = [_value(line.split()[3]) for line in inside.group(0).splitlines()
              if line[:1].lower() == "l" and len(line.split()) >= 4]
    if len(values) != 2:
        raise OscNoiseError(f"subcircuit coil holds {len(values)} inductors, not 2")
    return sum(values)


def _cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def _step():
    return 1.0 / (STEPS_A_CYCLE * vco.F_TOP)


def _top(c, band, vctrl, source):
    return vco.circuit(c, source or f"vc vctrls 0 dc {vctrl}", [(band >> k) & 1 for k in range(5)])


def _transient(c, where, band, vctrl, top, title, extra, control):
    """A transient deck of the oscillator from its start-up kick."""
    return "\n".join([f"* oscillator noise: {title}, band {band} at vctrl {vctrl} V, corner {c['name']}",
                      top, vco.operating_guess(c, where, band, vctrl),
                      "ikick  xv.tp  0 pulse(0 1m 0.1n 0.1n 0.1n 0.2n)", *extra,
                      ".control", "set filetype=binary", *control, ".endc", ".end", ""])


def settled_cycle(c, where, band, vctrl, source=None):
    """Every node of the settled oscillator over SAMPLE_SPAN before SETTLE."""
    top = _top(c, band, vctrl, source)
    step = _step()
    deck = _transient(c, where, band, vctrl, top, "settled cycle", [],
                      [f"tran {step:.4e} {SETTLE:.4e} {SETTLE - SAMPLE_SPAN:.4e} {step:.4e}", "write cycle.raw all"])
    spicerun.run(deck, where, "cycle", minutes=10)
    path = Path(where) / "cycle.raw"
    data = spicerun.raw(path)
    path.unlink()
    return top, data


def kick_times(start, period, phases=STEPS):
    """(time, charge share) of every kick: STEPS phases once, DOUBLE_AT again at twice the
    charge, then NULL_AT with none. Kick k sits SPACING cycles after kick k - 1, moved to
    its own phase step."""
    plan = [(j, KICK_SHARE) for j in range(phases)]
    plan += [(j, 2 * KICK_SHARE) for j in DOUBLE_AT] + [(j, 0.0) for j in NULL_AT]
    return [(start + (k * SPACING + j / phases) * period, share) for k, (j, share) in enumerate(plan)]


def kick_source(kicks, q_max):
    points = ["0 0"]
    for t, share in kicks:
        if share:
            current = share * q_max / (FLAT + RISE)
            a = t - FLAT / 2 - RISE
            points += [f"{a:.6e} 0", f"{a + RISE:.6e} {current:.6g}", f"{a + RISE + FLAT:.6e} {current:.6g}",
                       f"{a + 2 * RISE + FLAT:.6e} 0"]
    rows = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    return "ikq    0 xv.tp pwl(" + "\n+ ".join(rows) + ")"


def kicked_record(c, where, band, vctrl, kicks, q_max, period, source=None):
    top = _top(c, band, vctrl, source)
    step = _step()
    stop = kicks[-1][0] + SPACING * period
    deck = _transient(c, where, band, vctrl, top, "charge kicks", [kick_source(kicks, q_max)],
                      ["save v(xv.tp) v(xv.tn)", f"tran {step:.4e} {stop:.4e} {SETTLE - PRE:.4e} {step:.4e}",
                       "write kicks.raw v(xv.tp) v(xv.tn)"])
    spicerun.run(deck, where, "kicks", minutes=30)
    path = Path(where) / "kicks.raw"
    data = spicerun.raw(path)
    path.unlink()
    return data


def held_nodes(top, data):
    """Nodes of the transient that a noise deck may hold: not driven by a source of the top
    level and not inside the coil, whose inductors would close a loop of holds."""
    driven = set()
    for line in spicerun._logical_lines(top):
        words = line.split()
        if words[0][0].lower() == "v":
            driven |= {w.lower() for w in words[1:3]}
    nodes = []
    for name in data:
        node = vco._node(name)
        if node and node not in driven and node != "0" and not node.startswith("xv.xl."):
            nodes.append((node, name))
    return sorted(nodes)


def bias_noise(c, where, top, data, f0):
    """Input-referred noise current density into tp (A^2/Hz) at NOISE_PHASES points of the
    settled cycle: every node held at its voltage there through HOLD, .noise from the
    differential tank voltage to a current source into tp. Returns (phases, frequencies,
    low-frequency densities by phase, densities at f0 by phase)."""
    t = data["time"]
    vd = data["v(xv.tp)"] if "v(xv.tp)" in data else data["xv.tp"]
    vn = data["v(xv.tn)"] if "v(xv.tn)" in data else data["xv.tn"]
    rising = crossings(t, vd - vn)
    if rising.size < 2:
        raise OscNoiseError("the settled record holds under two rising crossings")
    period = rising[-1] - rising[-2]
    times = rising[-2] + np.arange(NOISE_PHASES) / NOISE_PHASES * period
    nodes = held_nodes(top, data)
    levels = [[float(np.interp(at, t, data[name])) for _, name in nodes] for at in times]

    holds = []
    for k, (node, _) in enumerate(nodes):
        holds += [f"vh{k} h{k} 0 dc {levels[0][k]:.9g}", f"lh{k} h{k} {node} {HOLD}"]
    runs = []
    for j in range(NOISE_PHASES):
        if j:
            runs += [f"alter vh{k} dc={levels[j][k]:.9g}" for k in range(len(nodes))]
        runs += [f"noise v(xv.tp,xv.tn) iin dec 5 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                 "setplot noise1", f"wrdata low{j}.txt inoise_spectrum", "destroy all",
                 f"noise v(xv.tp,xv.tn) iin lin 2 {0.999 * f0:.6g} {f0:.6g}",
                 "setplot noise1", f"wrdata carrier{j}.txt inoise_spectrum", "destroy all"]
    deck = "\n".join([f"* oscillator noise: bias points of the cycle, corner {c['name']}", top,
                      "* ---- holds and noise input ----", *holds, "iin    0 xv.tp dc 0 ac 1",
                      ".control", *runs, ".endc", ".end"])
    spicerun.run(deck, where, "noise", minutes=20)
    low, carrier = [], []
    for j in range(NOISE_PHASES):
        freq, (density,) = spicerun.wrdata(Path(where) / f"low{j}.txt", 1)
        _, (at_f0,) = spicerun.wrdata(Path(where) / f"carrier{j}.txt", 1)
        low.append(density ** 2)
        carrier.append(float(at_f0[-1]) ** 2)
    phases = 2 * math.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    return phases, freq, np.array(low), np.array(carrier), len(nodes)


# ==============================================================================
# Whole measurement
# ==============================================================================

def measure(c, where, band, vctrl, source=None, netlist=None):
    """Estimated phase noise of the oscillator in `band` at `vctrl` (or driven by the line
    `source` on node vctrls). Returns a dict of estimated figures and `l_dbc_est`, L(f) in
    dBc/Hz as a function of the offset in Hz."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    cpu = {}

    # settled cycle
    mark = _cpu()
    top, data = settled_cycle(c, where, band, vctrl, source)
    cpu["cycle"] = _cpu() - mark
    t = data["time"]
    vd = data["v(xv.tp)"] - data["v(xv.tn)"] if "v(xv.tp)" in data else data["xv.tp"] - data["xv.tn"]
    rising = crossings(t, vd)
    if rising.size < 3:
        raise OscNoiseError("the settled record holds under three rising crossings")
    period = float(np.mean(np.diff(rising)))
    f0 = 1 / period
    last = t >= rising[-3]
    amplitude = float(np.max(vd[last]) - np.min(vd[last])) / 2
    netlist = netlist or Path(spicerun.signoff_env("SIGNOFF_NETLIST")).read_text()
    c_tank = 1 / ((2 * math.pi * f0) ** 2 * coil_inductance(netlist))
    # a charge q into tp alone moves tp - tn by q / (2 C_tank)
    q_max = 2 * c_tank * amplitude

    # device noise at the cycle's bias points
    mark = _cpu()
    bias_phase, freq, low, carrier, held = bias_noise(c, where, top, data, f0)
    cpu["noise"] = _cpu() - mark

    # ISF
    mark = _cpu()
    kicks = kick_times(SETTLE, period)
    record = kicked_record(c, where, band, vctrl, kicks, q_max, period, source)
    cpu["kicks"] = _cpu() - mark
    tk = record["time"]
    vk = record["v(xv.tp)"] - record["v(xv.tn)"]
    edges = crossings(tk, vk)
    times = np.array([k[0] for k in kicks])
    shares = np.array([k[1] for k in kicks])
    phase, step, periods = phase_steps(edges, times)
    recovered = recovery(tk, vk, times, period, amplitude)
    single = shares == KICK_SHARE
    gamma = isf_samples(step, shares)
    gamma_rms, gamma_dc = isf_figures(phase[single], gamma[single])
    peak = float(np.max(np.abs(gamma[single])))
    double = shares == 2 * KICK_SHARE
    linearity = float(np.max(np.abs(gamma[double] - periodic_interp(phase[double], phase[single], gamma[single])))) / peak
    floor = float(np.max(np.abs(step[shares == 0]))) / KICK_SHARE / peak

    # effective ISF
    fits = np.array([flicker_fit(freq, density) for density in low])
    terms, eff_rms, eff_dc = effective_terms(phase[single], gamma[single], bias_phase, carrier,
                                             fits[:, 0], fits[:, 1])

    def l_dbc_est(f):
        return phase_noise_dbc(f, terms, q_max)

    np.savetxt(where / "isf.txt", np.column_stack((phase, gamma, step, shares, periods * 1e12)),
               fmt="%.6f", header="phase_rad gamma step_rad kick_share period_ps (gamma of a null window is nan)")
    np.savetxt(where / "bias_noise.txt", np.column_stack((bias_phase, carrier, fits)), fmt="%.6e",
               header="phase_rad a2_hz_at_f0 low_white_a2_hz flicker_a2 (low band: white + flicker / f)")
    return {
        "f0": f0, "amplitude": amplitude, "c_tank": c_tank, "q_max": q_max,
        "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "gamma_eff_rms": eff_rms, "gamma_eff_dc": eff_dc,
        "linearity": linearity, "floor": floor, "recovered": recovered, "held": held,
        "white": float(carrier.max()), "low_white": float(fits[:, 0].max()), "flicker": float(fits[:, 1].max()),
        "device_corner": float(fits[:, 1].max() / fits[:, 0].max()), "terms": terms,
        "corner": corner_hz(terms),
        "l_dbc_est": l_dbc_est, "cpu": cpu,
    }


def recovery(t, v, kicks, period, amplitude):
    """Largest departure of the amplitude over the cycle before each kick from `amplitude`."""
    worst = 0.0
    for kick in kicks:
        inside = (t >= kick - period) & (t < kick)
        if np.count_nonzero(inside) < 10:
            raise OscNoiseError(f"the record holds no cycle before the kick at {kick * 1e9:.3f} ns")
        swing = (np.max(v[inside]) - np.min(v[inside])) / 2
        worst = max(worst, abs(swing / amplitude - 1))
    return worst


def report(found):
    """Print the estimated figures as the benches print theirs."""
    spicerun.figure("osc_f0_ghz", found["f0"] / 1e9)
    spicerun.figure("osc_amplitude_diff_v", found["amplitude"])
    spicerun.figure("osc_q_max_pc", found["q_max"] * 1e12)
    spicerun.figure("isf_gamma_rms_est", found["gamma_rms"])
    spicerun.figure("isf_gamma_dc_est", found["gamma_dc"])
    spicerun.figure("isf_gamma_eff_rms_est", found["gamma_eff_rms"])
    spicerun.figure("isf_gamma_eff_dc_est", found["gamma_eff_dc"])
    spicerun.figure("isf_linearity_err", found["linearity"])
    spicerun.figure("isf_null_floor", found["floor"])
    spicerun.figure("isf_recovery_err", found["recovered"])
    spicerun.figure("noise_carrier_pa_rthz_est", math.sqrt(found["white"]) * 1e12)
    spicerun.figure("noise_low_pa_rthz_est", math.sqrt(found["low_white"]) * 1e12)
    spicerun.figure("noise_flicker_corner_hz_est", found["device_corner"])
    for f in OFFSETS:
        spicerun.figure(f"l_{f / 1e6:g}mhz_dbc_est".replace("0.1mhz", "100khz"), float(found["l_dbc_est"](f)))
    spicerun.figure("l_corner_hz_est", found["corner"])
    for name, seconds in found["cpu"].items():
        spicerun.figure(f"cpu_{name}_s", seconds)


def body():
    c = spicerun.corner()
    found = measure(c, spicerun.folder("oscnoise"), 19, 0.6)
    report(found)
    if found["linearity"] > LINEARITY_MAX or found["floor"] > FLOOR_MAX or found["recovered"] > RECOVERED:
        raise OscNoiseError(f"ISF not trusted: linearity {found['linearity']:.3f}, null floor "
                            f"{found['floor']:.3f}, recovery {found['recovered']:.4f}")


if __name__ == "__main__":
    spicerun.main(body)
