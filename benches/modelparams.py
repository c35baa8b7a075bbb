# ==============================================================================
# modelparams.py: block measurements for the loop model
# ==============================================================================

import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop  # noqa: E402
from benches import loop_b  # noqa: E402
from benches import prescaler as prescaler_bench  # noqa: E402
from benches import pumpdc  # noqa: E402
from benches import spicerun as sr  # noqa: E402
from benches import vco  # noqa: E402
from benches.loopcounts import FREF  # noqa: E402
from benches.measure import MeasureError, high_times  # noqa: E402
from model.prescaler import Prescaler, PrescalerError  # noqa: E402

# ---- settings ----------------------------------------------------------------
LEVELS      = (0.35, 0.6, 0.85)      # oscillator, vc3 node and tuning path
MID         = 0.6
CODE        = pumpdc.CODE            # pump code of the DC sweeps and the gain decks
PUMP_SPAN   = (0.0, 1.1)             # to the rails, so a model driven off the window saturates
PUMP_WINDOW = (0.3, 0.9)
PUMP_STEP   = 0.025
FORCE_CODES = tuple(pumpdc.vforce_code(v) for v in pumpdc.LEVELS)
TUNE_DELTA  = 10e-3                  # vctrl step of each slice's capacitance slope
# The slices' first-order fit stops at 10 MHz: above it the gates stray from one pole by up
# to 20 % (the tap ladder and the gate resistors' own capacitance), far above the loop's band.
TUNE_FIT    = (1e6, 10e6)
TUNE_FIT_ERR = 0.05                  # largest |fit / record - 1| of a slice's gate response
C_FREQ      = 1e6                    # node capacitances read here
SLICES      = [f"g{side}{k}" for k in range(1, 7) for side in "pn"]
TUNE_AT     = MID                    # the level of the model's one tuning pole

SWITCH_DELTA = 10e-3                 # V across a transfer switch to read its resistance
SWITCH_LEVELS = (0.3, 0.35, 0.45, 0.6, 0.75, 0.85, 0.9)   # its resistance peaks inside the window

KEYS = ("corner", "fref", "vco", "tune_tau", "c_vctrl", "r2", "c2", "r3", "c3", "transfer", "pump",
        "gain_sustained", "gain_pulsed", "gain_dip", "icp_tau", "force", "force_r", "pfd_reset", "div_delay", "fdiv_high",
        "iref")


# ---- run folders and CPU -------------------------------------------------------

def folder(where, name):
    """A run folder under `where`, with ngspice's start-up file."""
    return sr.folder(str(Path(where).resolve() / name))


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# ---- oscillator ----------------------------------------------------------------

def band_column(read, bands=vco.BANDS):
    """Frequencies by band from level_table rows (band, start, switched, end, f, spread);
    every band exactly once, each a positive number."""
    column = np.full(bands, np.nan)
    for row in read:
        band, f = int(row[0]), float(row[4])
        if not 0 <= band < bands or np.isfinite(column[band]):
            raise sr.BenchError(f"band {band} is out of range or read twice")
        column[band] = f
    if not np.all(np.isfinite(column)) or np.any(column <= 0):
        raise sr.BenchError(f"the sweep read {int(np.sum(np.isfinite(column)))} of {bands} bands")
    return column


def oscillator(c):
    """Every band's frequency at each of LEVELS: one transient a level, the oscillator bench's."""
    table = []
    for v in LEVELS:
        try:
            data, _ = vco.sweep(c, v)
            t = data["time"]
            edges = vco.crossings(t, data["v(xv.tp)"] - data["v(xv.tn)"])
            read = vco.level_table(edges, vco.levels_of(t, data, c["vdd33"]))
        except (vco.spicerun.BenchError, vco.MeasureError, KeyError) as error:
            raise sr.BenchError(f"oscillator at {v:g} V: {error}") from None
        table.append(band_column(read))
    table = np.array(table).T
    if np.any(np.diff(table, axis=1) <= 0):
        band = int(np.nonzero(np.any(np.diff(table, axis=1) <= 0, axis=1))[0][0])
        raise sr.BenchError(f"band {band}'s frequency does not rise with vctrl")
    return table


# ---- vc3 node and tuning path ----------------------------------------------------

def tune_deck(c):
    # the filter with the varactors' input on vc3, tank at its DC level as in run A; all
    # three filter nodes driven together, so vc3's source carries vc3's own capacitance,
    # and its AC drives the varactors' sources and drains
    runs = []
    k = 0
    for v in LEVELS:
        for shift in (-TUNE_DELTA, 0.0, TUNE_DELTA):
            level = v + shift
            runs += [f"alter vct dc={level:.6f}", f"alter vc2 dc={level:.6f}", f"alter vc3 dc={level:.6f}",
                     "ac dec 10 1meg 1g",
                     f"wrdata tune{k}.txt i(vc3) " + " ".join(f"v(xt.{g})" for g in SLICES),
                     "destroy all"]
            k += 1
    return "\n".join([
        "* modelparams: vc3 node and the varactors' gate response", sr.includes(),
        f"vt33 vdd33 0 {c['vdd33']}",
        f"vct vctrl 0 dc {MID}", f"vc2 vc2 0 dc {MID}", f"vc3 vc3 0 dc {MID} ac 1",
        "xlpf vctrl vctrl vctrl vc2 vc3 0 lpf",
        "xt vdd33 vdd33 vc3 vdd33 0 vco_tune",
        ".control", "set wr_singlescale", *runs, "quit", ".endc", ".end"])


def complex_record(path, columns):
    """(frequency, [complex vectors]) from a wrdata file of `columns` complex vectors
    written with one scale."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise sr.BenchError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise sr.BenchError(f"{path.name} is not a table of numbers") from None
    if data.shape[1] != 1 + 2 * columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise sr.BenchError(f"{path.name} holds {data.shape[1]} columns, not {1 + 2 * columns}, or no numbers")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]


def node_capacitance(freq, current, at=C_FREQ):
    """Capacitance from a 1 V AC source's current at `at` (the source's current flows into
    its positive node, so a capacitive load gives a negative imaginary part)."""
    freq = np.asarray(freq, float)
    hit = np.nonzero(np.isclose(freq, at, rtol=1e-6))[0]
    if hit.size != 1:
        raise sr.BenchError(f"the AC record has no single point at {at:g} Hz")
    value = -np.imag(current[hit[0]]) / (2 * np.pi * at)
    if not value > 0:
        raise sr.BenchError(f"the node reads {value:g} F at {at:g} Hz, not a capacitance")
    return float(value)


def gate_fit(freq, gate, band=TUNE_FIT, tol=TUNE_FIT_ERR):
    """(share, tau) of a varactor slice whose gate follows its source at once by `share` and
    relaxes to its tap with `tau`: gate / vctrl = share s tau / (1 + s tau). Then
    1 / gate = 1 / share + 1 / (share tau s), fitted by least squares over `band`. A gate
    that strays from that form by more than `tol` fails."""
    freq, gate = np.asarray(freq, float), np.asarray(gate, complex)
    keep = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1])
    if np.count_nonzero(keep) < 3 or np.any(gate[keep] == 0) or not np.all(np.isfinite(gate[keep])):
        raise sr.BenchError("the gate record holds fewer than three usable points in the fit's band")
    w, g = 2 * np.pi * freq[keep], gate[keep]
    inverse = 1 / g
    a = float(np.mean(inverse.real))
    b = float(np.mean(-w * inverse.imag))
    if not (a > 1 and b > 0):
        raise sr.BenchError(f"the gate does not follow a first-order path (1/share {a:g}, {b:g})")
    share, tau = 1 / a, a / b
    fit = share * 1j * w * tau / (1 + 1j * w * tau)
    error = float(np.max(np.abs(fit / g - 1)))
    if error > tol:
        raise sr.BenchError(f"a varactor gate strays {100 * error:.1f} % from its first-order fit")
    return share, tau


def tuning_lag(shares, taus, slopes):
    """Single pole of the varactors' bias against vctrl, slices weighted by their capacitance
    slope. A slice presents the tank its coupling capacitor times its share, so the slope of
    the share with vctrl weighs its bias. Each slice's bias is 1 - share s tau / (1 + s tau),
    whose first moment is share x tau; the pole is the weighted first moment. Returns
    (pole, weighted share, weighted gate tau)."""
    shares, taus, slopes = (np.asarray(x, float) for x in (shares, taus, slopes))
    if not (shares.shape == taus.shape == slopes.shape) or shares.size == 0:
        raise sr.BenchError("the slices' shares, time constants and slopes do not pair up")
    if not (np.all(np.isfinite(shares)) and np.all(np.isfinite(taus)) and np.all(np.isfinite(slopes))):
        raise sr.BenchError("a slice's share, time constant or slope holds no number")
    weight = -slopes                              # capacitance falls as vctrl rises
    total = float(np.sum(weight))
    if not total > 0:
        raise sr.BenchError("the varactors' capacitance does not fall as vctrl rises")
    return (float(np.sum(weight * shares * taus) / total), float(np.sum(weight * shares) / total),
            float(np.sum(weight * taus) / total))


def tuning(c, where):
    """vc3's node capacitance and the tuning path's pole at each of LEVELS."""
    sr.run(tune_deck(c), where, "tune", minutes=5)
    c3, poles, shares, gate_taus = [], [], [], []
    for index in range(len(LEVELS)):
        fits = []
        for k in range(3):
            freq, vectors = complex_record(where / f"tune{3 * index + k}.txt", 1 + len(SLICES))
            fits.append([gate_fit(freq, g) for g in vectors[1:]])
            if k == 1:
                c3.append(node_capacitance(freq, vectors[0]))
        low, mid, high = (np.array(f) for f in fits)
        slopes = (high[:, 0] - low[:, 0]) / (2 * TUNE_DELTA)
        pole, share, gate_tau = tuning_lag(mid[:, 0], mid[:, 1], slopes)
        poles.append(pole)
        shares.append(share)
        gate_taus.append(gate_tau)
    return {"c3": c3, "pole": poles, "share": shares, "gate_tau": gate_taus}


# ---- pump --------------------------------------------------------------------------

def pump_window(v, up, dn, bleed, span=PUMP_SPAN, step=PUMP_STEP):
    """The sweep's points over `span`, every step present, every current positive."""
    v, up, dn, bleed = (np.asarray(x, float) for x in (v, up, dn, bleed))
    if not (v.shape == up.shape == dn.shape == bleed.shape) or v.ndim != 1:
        raise sr.BenchError("the pump sweep's columns do not pair up")
    keep = (v >= span[0] - step / 4) & (v <= span[1] + step / 4)
    want = int(round((span[1] - span[0]) / step)) + 1
    if np.count_nonzero(keep) != want or np.any(np.diff(v[keep]) <= 0):
        raise sr.BenchError(f"the pump sweep holds {np.count_nonzero(keep)} points over "
                            f"{span[0]:g} to {span[1]:g} V, not {want}")
    out = {"v": v[keep], "up": up[keep], "dn": dn[keep], "bleed": bleed[keep]}
    inside = (out["v"] >= PUMP_WINDOW[0] - step / 4) & (out["v"] <= PUMP_WINDOW[1] + step / 4)
    for name in ("up", "dn", "bleed"):
        if not np.all(np.isfinite(out[name])) or np.any(out[name][inside] <= 0):
            raise sr.BenchError(f"the {name} current is not positive over the window")
        # Clip the reversed leakage near a rail to zero: a saturated source carries no current.
        out[name] = np.clip(out[name], 0.0, None)
    return out


def pump_sweep(c, where):
    """Up, down and bleed currents at CODE over PUMP_SPAN (pumpdc's DC deck), each a
    magnitude: up into vctrl, down and bleed out of it."""
    sr.run(pumpdc.dc_deck([c["temp"]], PUMP_SPAN), where, "dc", minutes=5)
    v, (ia, ib, ic, _) = sr.wrdata(where / "dc0.txt", 4)
    return pump_window(v, -ia, ib, ic)


def held_mean(t, i, start, stop):
    """Time-weighted mean of `i` over start to stop."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 3:
        raise sr.BenchError(f"fewer than 3 points of the pump's current over {start:g} to {stop:g} s")
    return float(np.trapezoid(i[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def settle_tau(t, i, start, stop, tol=pumpdc.ICP_TOL, final=pumpdc.STEP_FINAL):
    """Time constant of the first-order step that comes within `tol` of its final value (a
    share of that value, as pumpstep reads it) as late as this record does. A code step
    passes through other codes on its way, so its current dips and overshoots: the settling
    time is read, and no exponential is fitted."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    settle = pumpdc.current_settle(t, i, start, stop, tol, final)
    before, after = held_mean(t, i, start - final, start), held_mean(t, i, stop - final, stop)
    ratio = abs(before - after) / (tol * abs(after))
    if not ratio > np.e:
        raise sr.BenchError(f"the current stepped by {abs(before - after):g} A, too little to time")
    return settle / np.log(ratio)


def step_taus(t, currents):
    """The largest settle_tau over `currents` and the code steps 14 to 16 and 16 to 14."""
    _, up_step, down_step, stop = pumpdc.step_times()
    return max(settle_tau(t, i, start, end) for i in currents
               for start, end in ((up_step, down_step), (down_step, stop)))


def pump_settling(where):
    """icp_tau from the up and down currents of pumpstep's code-step deck."""
    sr.run(pumpdc.step_deck(), where, "step", minutes=10)
    t, up, down, _ = pumpdc.step_currents(where)
    return step_taus(t, (up, down))


def pump_gain(where):
    """Sustained charge per unit pulse width over the design current (pumpstep's gain decks),
    and the dip of that gain over the widening's first cycles (gain_dip)."""
    means = {}
    for kind in ("sustained", "alternating"):
        here = folder(where, f"gain_{kind}")
        sr.run(pumpdc.gain_deck(kind), here, "gain", minutes=10)
        t, i, _ = pumpdc.pulsed_record(here)
        means[kind] = pumpdc.cycle_means(t, i, pumpdc.LEAD_CYCLES + pumpdc.WIDE_CYCLES)
    sustained, _ = pumpdc.pulse_gains(means["sustained"], means["alternating"])
    if not 0.5 < sustained < 1.5:
        raise sr.BenchError(f"the sustained gain reads {sustained:g}")
    return sustained, gain_dip(means["sustained"], means["alternating"], sustained)


def gain_dip(sustained, alternating, final, lead=pumpdc.LEAD_CYCLES, widen=pumpdc.WIDEN,
             icp=pumpdc.ICP_DESIGN, tref=1 / FREF):
    """Depth and time constant of the sustained gain's dip after the widening starts: the
    gain of each pair of cycles (the alternating run's pair sums to its baseline) against
    the settled gain; depth the largest shortfall, tau the shortfall's area over the depth,
    as an exponential of that depth would give."""
    sustained, alternating = np.asarray(sustained, float), np.asarray(alternating, float)
    pairs = (min(sustained.size, alternating.size) - lead) // 2
    if pairs < 8 or not (final > 0 and widen > 0 and icp > 0):
        raise sr.BenchError(f"the gain runs hold {pairs} pairs of widened cycles, fewer than 8")
    step = (sustained - alternating)[lead:lead + 2 * pairs] * tref / (widen * icp)
    if not np.all(np.isfinite(step)):
        raise sr.BenchError("the gain runs' cycles hold no number")
    shortfall = 1 - step.reshape(pairs, 2).mean(axis=1) / final
    depth = float(np.max(shortfall))
    if not 0 <= depth < 0.5 or np.any(np.abs(shortfall[-3:]) > 0.02):
        raise sr.BenchError(f"the sustained gain's dip is not a settling one (largest shortfall {depth:g})")
    tau = float(np.sum(np.clip(shortfall, 0, None)) * 2 * tref / depth) if depth > 0 else 0.0
    return {"depth": depth, "tau": tau}


def pulsed_gain(sustained, sweep, design=pumpdc.ICP_DESIGN, at=MID):
    """The sustained charge per unit pulse width over the DC up current at `at`, where
    gain_sustained divides it by the design current. Measured currents times this factor
    give the charge the pulses carry; times gain_sustained they would count the DC current's
    own departure from design twice."""
    v, up = np.asarray(sweep["v"], float), np.asarray(sweep["up"], float)
    if not (v[0] - 1e-9 <= at <= v[-1] + 1e-9) or not design > 0:
        raise sr.BenchError(f"the pump sweep does not reach {at:g} V")
    return float(sustained * design / np.interp(at, v, up))


# ---- force path --------------------------------------------------------------------

def forced_levels(rows, codes=FORCE_CODES):
    """vctrl at each forced code from level_deck's rows (temp, level, vforce, vctrl)."""
    found = {}
    for row in rows:
        if len(row) != 4 or not np.all(np.isfinite(row)):
            raise sr.BenchError("a forced level's record holds no number")
        code = pumpdc.vforce_code(row[1])
        if code in found:
            raise sr.BenchError(f"vforce code {code} read twice")
        found[code] = float(row[3])
    if sorted(found) != sorted(codes):
        raise sr.BenchError(f"the level deck read codes {sorted(found)}, not {sorted(codes)}")
    return [found[code] for code in codes]


def force_path(c, where):
    here = folder(where, "level")
    levels = forced_levels(pumpdc.level_records(sr.run(pumpdc.level_deck([c["temp"]]), here, "level",
                                                       minutes=5)))
    here = folder(where, "force")
    sr.run(pumpdc.force_deck(), here, "force", minutes=5)
    rout, _ = pumpdc.force_figures(here)
    if not all(0 < r < 1e4 for r in rout):
        raise sr.BenchError(f"the force buffer's output resistance reads {rout}")
    return levels, rout


# ---- filter, bias, PFD, divider ------------------------------------------------------

def filter_values(c, where):
    """Whole-node capacitances of vctrl and vc2 with the force off at MID, R2 and R3 as
    lpf.sp places them, iref, through loop_b's corner deck."""
    start = {"vctrl": MID, "vf_code": pumpdc.vforce_code(MID), "icp_code": CODE}
    values = loop_b.corner_values(c, start, where)
    return {**values, "r2": resistance(loop_b.filter_parts(), (where / "corner.log").read_text())}


def resistance(parts, text, ends=("vg2", "vc2")):
    """The resistor between `ends` in lpf.sp's parts, from the current the corner deck printed
    for it at 1 V."""
    found = []
    for name, (kind, nodes, _) in parts.items():
        if kind == "rppd" and {n.lower() for n in nodes[:2]} == set(ends):
            printed = re.findall(rf"^\s*i\(v{name}\)\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
            if len(printed) != 1 or not float(printed[0]) != 0:
                raise sr.BenchError(f"the corner deck printed {len(printed)} currents of {name}, not one")
            found.append(1 / abs(float(printed[0])))
    if len(found) != 1:
        raise sr.BenchError(f"spice/lpf.sp does not hold one resistor between {ends[0]} and {ends[1]}")
    return found[0]


def switch_controls(title, ref):
    """The head of a transfer switch deck: codes, bleed on, force off, no pulse, ref as given."""
    return [f"* modelparams: {title}", sr.includes(), pumpdc.stdcells(), *pumpdc.supplies(),
            *pumpdc.bit_sources("icp", CODE), *pumpdc.bit_sources("vf", pumpdc.vforce_code(MID)),
            "vbl bleed_en 0 {vdd}", "vfe force_en 0 0", "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0",
            "vdnb dnb 0 {vdd}", f"vref ref 0 {ref}"]


def transfer_deck():
    # ref low and no pulse, so both switches conduct; each carries SWITCH_DELTA at every level
    lines = [*switch_controls("the pump's transfer switches", "0"), pumpdc.bias(""), *pumpdc.tail_loads(),
             f"vct vctrl 0 {MID}", f"vg2 vg2 0 {MID}", f"vg3 vg3 0 {MID}", f"vc2 vc2 0 {MID}",
             "xcp up upb dn dnb ref vctrl vg2 vg3 vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce "
             "iref vdd 0 cp",
             ".control"]
    for level in SWITCH_LEVELS:
        lines += [f"alter vct dc={level:g}", f"alter vc2 dc={level:g}",
                  f"alter vg2 dc={level - SWITCH_DELTA:g}", f"alter vg3 dc={level - SWITCH_DELTA:g}",
                  "op", f"echo switch {level:g} $&i(vg2) $&i(vg3)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def timing_deck():
    # the reference toggling with no pulse: R2's switch closes after each falling edge, once
    # the NOR and the inverter have moved its gates. Two pumps hold R2's side SWITCH_DELTA
    # below and above vctrl, so half their difference is the conduction alone, free of the
    # charge the gates inject.
    edge = 50e-12
    pulse = f"pulse(0 {{vdd}} {1 / FREF - edge / 2:g} {edge:g} {edge:g} {0.5 / FREF - edge:g} {1 / FREF:g})"
    lines = switch_controls("the transfer switch's closing", pulse)
    for t, sign in (("a", -1), ("b", 1)):
        lines += [pumpdc.bias(t, vforce=f"vfo{t}"), *pumpdc.tail_loads(t),
                  f"vct{t} vc{t} 0 {MID}", f"vg2{t} g2{t} 0 {MID + sign * SWITCH_DELTA:g}",
                  f"vg3{t} g3{t} 0 {MID}", f"vc2{t} v2{t} 0 {MID}",
                  f"xcp{t} up upb dn dnb ref vc{t} g2{t} g3{t} v2{t} icp0 icp1 icp2 icp3 icp4 icp5 bleed_en "
                  f"force_en vfo{t} iref{t} vdd 0 cp"]
    lines += [".control", f"tran 2p {4 / FREF:g} 0 5p", "wrdata timing.txt i(vg2a) i(vg2b)", "quit", ".endc", ".end"]
    return "\n".join(lines)


def closed_time(t, current, start, period):
    """The time a switch conducts in the period from `start`, as the charge it passed over its
    full current (the median of the samples above half the 90th percentile)."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    if t.size < 10 or t[0] > start or t[-1] < start + period or not np.all(np.isfinite(current)):
        raise sr.BenchError("the switch's current record does not cover the period")
    grid = np.linspace(start, start + period, 4001)
    sampled = np.interp(grid, t, current)
    high = np.percentile(sampled, 90)
    if not high > 0:
        raise sr.BenchError("the switch passed no current in the period")
    full = float(np.median(sampled[sampled > 0.5 * high]))
    return float(np.trapezoid(sampled, grid) / full)


def switch_rows(text, levels=SWITCH_LEVELS, delta=SWITCH_DELTA):
    """(R2's switch, R3's switch) resistances at each level from the transfer deck's lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "switch":
            try:
                level, i2, i3 = (float(w) for w in words[1:])
            except ValueError:
                raise sr.BenchError(f"an unreadable switch line: {line.strip()}") from None
            if level in found:
                raise sr.BenchError(f"the switches were read twice at {level:g} V")
            found[level] = (i2, i3)
    if sorted(found) != sorted(levels):
        raise sr.BenchError(f"the switches were read at {sorted(found)} V, not at {list(levels)}")
    ron2, ron3 = [], []
    for level in levels:
        i2, i3 = found[level]
        if not (i2 > 0 and i3 > 0):
            raise sr.BenchError(f"a switch carries no current from vctrl at {level:g} V")
        ron2.append(delta / i2)
        ron3.append(delta / i3)
    return ron2, ron3


def transfer_switches(where):
    """The transfer switches' resistances over the window, and the reference's high time,
    during which they are open."""
    text = sr.run(transfer_deck(), where, "transfer", minutes=5)
    ron2, ron3 = switch_rows(text)
    sr.run(timing_deck(), where, "timing", minutes=5)
    t, (below, above) = sr.wrdata(Path(where) / "timing.txt", 2)
    closed = closed_time(t, (below - above) / 2, 2 / FREF, 1 / FREF)
    high = 0.5 / FREF
    if not 0 < closed <= 1 / FREF - high:
        raise sr.BenchError(f"the switch conducts {closed * 1e9:.3f} ns a cycle, outside the reference's low half")
    # it opens on the rising edge with the NOR's delay, tens of ps, which the model leaves out
    return {"ref_high": high, "close_delay": 1 / FREF - high - closed, "v": list(SWITCH_LEVELS),
            "ron2": ron2, "ron3": ron3}


def mean_high(t, v, level, count):
    """Mean high time of `v` over its whole pulses; fewer than `count` pulses, or pulses that
    differ by more than a tenth, fail."""
    try:
        high = high_times(t, v, level)
    except MeasureError as error:
        raise sr.BenchError(f"fdiv's high time: {error}") from None
    if high.size < count or np.ptp(high) > 0.1 * np.mean(high):
        raise sr.BenchError(f"fdiv's {high.size} high times are too few or do not agree")
    return float(np.mean(high))


def divider_timing(c, where):
    """(delay, fdiv's mean high time) from the loop bench's divider delay deck."""
    delay, _ = loop.divider_delay(c, where)
    t, (_, _, fdiv) = sr.wrdata(where / "delay.txt", 3)
    late = t > loop.DELAY_START
    return delay, mean_high(t[late], fdiv[late], c["vdd"] / 2, loop.DELAY_EDGES - 1)


# ---- the parameter file ----------------------------------------------------------------

def check(params, bands=vco.BANDS):
    """Every key of the parameter file, with numbers where numbers belong."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise sr.BenchError(f"the parameter file lacks {', '.join(missing)}")
    scalars = [k for k in KEYS if k not in ("corner", "vco", "c3", "transfer", "pump", "force", "gain_dip")]
    dip = params["gain_dip"]
    if not (isinstance(dip, dict) and 0 <= dip.get("depth", -1) < 0.5 and dip.get("tau", -1) >= 0):
        raise sr.BenchError(f"gain_dip is {dip!r}, not a depth and a time constant")
    for key in scalars:
        if not (isinstance(params[key], (int, float)) and np.isfinite(params[key]) and params[key] > 0):
            raise sr.BenchError(f"{key} is {params[key]!r}, not a positive number")
    f = np.asarray(params["vco"]["f"], float)
    if f.shape != (bands, len(params["vco"]["levels"])) or not np.all(f > 0):
        raise sr.BenchError("the oscillator table is not every band at every level")
    transfer = params["transfer"] if isinstance(params["transfer"], dict) else {}
    high, delay = transfer.get("ref_high"), transfer.get("close_delay")
    if not (isinstance(high, (int, float)) and 0 < high < 1 / params["fref"]):
        raise sr.BenchError(f"transfer.ref_high is {high!r}, not a time inside the reference period")
    if not (isinstance(delay, (int, float)) and 0 <= delay < 1 / params["fref"] - high):
        raise sr.BenchError(f"transfer.close_delay is {delay!r}, not a time inside the reference's low half")
    if "prescaler" in params:
        try:
            Prescaler(params["prescaler"])
        except PrescalerError as error:
            raise sr.BenchError(str(error)) from None
    for key, axis, values in (("c3", "v", ("c",)), ("transfer", "v", ("ron2", "ron3")),
                              ("pump", "v", ("up", "dn", "bleed")), ("force", "codes", ("level",))):
        length = len(params[key][axis])
        for name in values:
            column = np.asarray(params[key][name], float)
            # the pump's currents fall to zero at the rails
            least = 0.0 if key == "pump" else np.finfo(float).tiny
            if column.shape != (length,) or not np.all(np.isfinite(column)) or np.any(column < least):
                raise sr.BenchError(f"{key}.{name} does not hold {length} positive numbers")
    return params


def measure(c, where, vco_table=None):
    """The loop model's parameters at corner `c`, every deck run in `where` (the oscillator's
    sweeps in the bench's own folder, where the oscillator bench puts them). A bench that
    has counted its own band gives it as vco_table ({levels, f: one row}), and the
    oscillator's sweeps and the prescaler, which only a cold start reads, are left out."""
    where = Path(where).resolve()
    cpu = {}
    mark = cpu_seconds()

    def spent(name):
        nonlocal mark
        now = cpu_seconds()
        cpu[name] = now - mark
        mark = now

    if vco_table is None:
        levels_vco, table = list(LEVELS), oscillator(c).tolist()
    else:
        levels_vco, table = list(vco_table["levels"]), [list(row) for row in vco_table["f"]]
    spent("vco")
    tune = tuning(c, folder(where, "tune"))
    spent("tune")
    node = filter_values(c, folder(where, "corner"))
    transfer = transfer_switches(folder(where, "transfer"))
    spent("corner")
    sweep = pump_sweep(c, folder(where, "dc"))
    spent("pump_dc")
    icp_tau = pump_settling(folder(where, "step"))
    spent("pump_step")
    gain, dip = pump_gain(where)
    spent("pump_gain")
    levels, rout = force_path(c, where)
    spent("force")
    up_extra, pfd_reset = loop_b.pfd_widths(c, {"vctrl": MID, "vf_code": pumpdc.vforce_code(MID),
                                                "icp_code": CODE}, folder(where, "pfd"))
    spent("pfd")
    delay, fdiv_high = divider_timing(c, folder(where, "delay"))
    spent("divider")
    if vco_table is None:
        prescaler = prescaler_bench.characterise(c, folder(where, "prescaler"))
        spent("prescaler")

    params = {
        "corner": c["name"],
        "generated_by": f"benches/modelparams.py at corner {c['name']}",
        "temp": c["temp"],
        "fref": FREF,
        "vco": {"levels": levels_vco, "f": table},
        "tune_tau": tune["pole"][LEVELS.index(TUNE_AT)],
        "tune_levels": {"v": list(LEVELS), "tau": tune["pole"], "share": tune["share"],
                        "gate_tau": tune["gate_tau"]},
        "c_vctrl": node["c_vctrl"],
        "r2": node["r2"],
        "c2": node["c_vc2"],
        "r3": node["r3"],
        "c3": {"v": list(LEVELS), "c": tune["c3"]},
        "transfer": transfer,
        "pump": {"code": CODE, "v": sweep["v"].tolist(), "up": sweep["up"].tolist(),
                 "dn": sweep["dn"].tolist(), "bleed": sweep["bleed"].tolist()},
        "gain_sustained": gain,
        "gain_pulsed": pulsed_gain(gain, sweep),
        "gain_dip": dip,
        "icp_tau": icp_tau,
        "force": {"codes": list(FORCE_CODES), "level": levels},
        "force_r": rout[0],
        "force_r_vc2": rout[1],
        "pfd_reset": pfd_reset,
        "pfd_up_extra": up_extra,
        "div_delay": delay,
        "fdiv_high": fdiv_high,
        "iref": node["iref"],
        "cpu_seconds": cpu,
    }
    if vco_table is None:
        params["prescaler"] = prescaler
    return check(params, vco.BANDS if vco_table is None else len(table))


def dumps(params):
    """JSON with every list of numbers on one line."""
    def inline(value, depth):
        pad = "  " * (depth + 1)
        if isinstance(value, dict):
            items = [f"{pad}{json.dumps(k)}: {inline(v, depth + 1)}" for k, v in value.items()]
            return "{\n" + ",\n".join(items) + "\n" + "  " * depth + "}"
        if isinstance(value, list) and value and isinstance(value[0], list):
            return "[\n" + ",\n".join(pad + json.dumps(v) for v in value) + "\n" + "  " * depth + "]"
        return json.dumps(value)
    return inline(params, 0) + "\n"


def main():
    c = sr.corner()
    where = Path(sr.signoff_env("SIGNOFF_DIR"))
    params = measure(c, where)
    (where / "params.json").write_text(dumps(params))

    f = np.asarray(params["vco"]["f"])
    sr.figure("f_band0_035_ghz", f[0, 0] / 1e9)
    sr.figure("f_band31_085_ghz", f[-1, -1] / 1e9)
    sr.figure("tune_tau_ns", params["tune_tau"] * 1e9)
    sr.figure("c_vctrl_pf", params["c_vctrl"] * 1e12)
    sr.figure("c3_mid_pf", params["c3"]["c"][1] * 1e12)
    sr.figure("r2_kohm", params["r2"] / 1e3)
    sr.figure("c2_pf", params["c2"] * 1e12)
    sr.figure("r3_kohm", params["r3"] / 1e3)
    sr.figure("ron2_mid_ohm", params["transfer"]["ron2"][SWITCH_LEVELS.index(MID)])
    sr.figure("ron3_mid_ohm", params["transfer"]["ron3"][SWITCH_LEVELS.index(MID)])
    sr.figure("close_delay_ps", params["transfer"]["close_delay"] * 1e12)
    mid = int(np.argmin(np.abs(np.asarray(params["pump"]["v"]) - MID)))
    sr.figure("icp_up_mid_ua", params["pump"]["up"][mid] * 1e6)
    sr.figure("gain_sustained", params["gain_sustained"])
    sr.figure("icp_tau_ns", params["icp_tau"] * 1e9)
    sr.figure("force_r_ohm", params["force_r"])
    sr.figure("pfd_reset_ps", params["pfd_reset"] * 1e12)
    sr.figure("div_delay_ns", params["div_delay"] * 1e9)
    sr.figure("fdiv_high_ns", params["fdiv_high"] * 1e9)
    sr.figure("iref_ua", params["iref"] * 1e6)
    for bit, delay in enumerate(params["prescaler"]["delays_latest"]):
        sr.figure(f"prescaler_q{bit}_delay_ns", delay * 1e9)
    for name, seconds in params["cpu_seconds"].items():
        sr.figure(f"cpu_{name}_s", seconds)
    sr.figure("cpu_total_s", sum(params["cpu_seconds"].values()))


if __name__ == "__main__":
    sr.main(main)
