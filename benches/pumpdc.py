# ==============================================================================
# pumpdc.py: pump currents, force path, vforce DAC, steps and gain
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun as sr  # noqa: E402
from benches import measure  # noqa: E402

# ---- settings ----------------------------------------------------------------
CODE = 14                    # 187.5 uA: the code at Kvco 100 MHz/V and N 25
UNIT = 12.5e-6
R2_DESIGN = 2.4e3            # Icp x R2 a code step aims at UNIT x R2_DESIGN = 30 mV
WINDOW = (0.35, 0.85)
MID = 0.6
VFORCE0, VFORCE_STEP = 0.30, 0.01
STEP_CODES = (5, 55)         # 0.35 and 0.85 V, up then down
T_STEP = 20e-9               # first code change
T_HOLD = 1.5e-6              # time at each code
SETTLE_TOL = 1e-3
VC3_LOAD = "1p"              # the varactors' input at 0.35 V, the largest in the window

# forced levels, at these temperatures and the corner's own
LEVELS = (0.35, 0.6, 0.85)
LEVEL_TEMPS = (-40.0, 125.0)

# ---- steps and gain ----------------------------------------------------------
TREF = 8e-9
EDGE = 50e-12
ICP_DESIGN = UNIT * (CODE + 1)
STEP_CODE = 16
RELEASE = 20e-9                # force_en falls and the bleed rises
# Time at each state, long enough for a late overshoot to show: at slow the pulsed down
# charge overshot by 1 % 150 ns after the step 16 to 14 and took 0.4 us to return.
STEP_HOLD = 0.8e-6
STEP_FINAL = 100e-9            # the end of a hold gives the final value
STEP_MAX = 3e-9                # largest step: 10 ns read the latest settling 6 ns early
ICP_TOL = 0.01
UP_PULSE = (1.0e-9, 3.45e-9)
GAIN_DN = (3.0e-9, 3.45e-9)    # down pulse ending with the up pulse, as in lock
LEAD_CYCLES = 1                # cycles before the widening
WIDE_CYCLES = 50
GAIN_CYCLES = (25, 50)         # cycles of the widening read, counted from 1
WIDEN = 0.5e-9

# ---- charge at the release ---------------------------------------------------
RELEASE_TEMPS = (-40.0, 27.0, 125.0)
RELEASE_WINDOW = 0.5e-6        # charge read over this time after force_en falls
RELEASE_LATE = 20e-9           # the late part: after the model takes over the state
RELEASE_MAX = 1e-9             # largest step


def vforce_code(volts):
    return int(round((volts - VFORCE0) / VFORCE_STEP))


def bit_sources(prefix, code):
    return [f"v{prefix}{k} {prefix}{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(6)]


def stdcells(cell="sg13g2_inv_1"):
    text = Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text().lower()
    return "" if f".subckt {cell} " in text else ".include sg13g2_stdcell.spice"


def supplies():
    return ["vdd vdd 0 {vdd}", "v33 vdd33 0 {vdd33}", "ven en 0 {vdd}"]


def tail_loads(suffix=""):
    # the tails' consumers: hv NMOS diodes, as in the VCO, CML cells and buffer
    return [f"xl{k}{suffix} {k}{suffix} {k}{suffix} 0 0 sg13_hv_nmos w=10u l=1u"
            for k in ("itv", "it1", "it2", "itb")]


def bias(suffix, vf="vf", vforce="vforce"):
    return (f"xbias{suffix} en {vf}0 {vf}1 {vf}2 {vf}3 {vf}4 {vf}5 iref{suffix} itv{suffix} "
            f"it1{suffix} it2{suffix} itb{suffix} {vforce} vdd33 vdd 0 bias")


# ---- DC sweeps -----------------------------------------------------------------

def dc_deck(temps, span=(0.25, 0.95)):
    lines = ["* pumpdc: up, down and bleed currents over vctrl", sr.includes(), stdcells(),
             *supplies(), *bit_sources("icp", CODE), *bit_sources("vf", vforce_code(MID)),
             "vfe force_en 0 0"]
    for t, up, dn, bleed in (("a", 1, 0, 0), ("b", 0, 1, 0), ("c", 0, 0, 1)):
        lines += [bias(t, vforce=f"vfo{t}"), *tail_loads(t),
                  f"vu{t} up{t} 0 {{vdd*{up}}}", f"vub{t} upb{t} 0 {{vdd*{1 - up}}}",
                  f"vd{t} dn{t} 0 {{vdd*{dn}}}", f"vdb{t} dnb{t} 0 {{vdd*{1 - dn}}}",
                  f"vbl{t} bl{t} 0 {{vdd*{bleed}}}", f"vm{t} vsw vc{t} 0",
                  f"xcp{t} up{t} upb{t} dn{t} dnb{t} 0 vc{t} vc{t} vc{t} vc{t} icp0 icp1 icp2 icp3 icp4 icp5 "
                  f"bl{t} force_en vfo{t} iref{t} vdd 0 cp"]
    lines += ["vs vsw 0 0.6",
              "vr2 r2a 0 1", "xr2 r2a r2a r2a 0 r2c 0 lpf",
              ".control"]
    for k, temp in enumerate(temps):
        lines += [f"option temp={temp:g}", f"dc vs {span[0]:g} {span[1]:g} 0.025",
                  f"wrdata dc{k}.txt i(vma) i(vmb) i(vmc) i(vr2)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def dc_figures(where, temps):
    out = {}
    for k, temp in enumerate(temps):
        v, (ia, ib, ic, ir2) = sr.wrdata(where / f"dc{k}.txt", 4)
        iup, idn, ibl = -ia, ib, ic
        r2 = -1.0 / float(np.mean(ir2))
        i_up = float(np.interp(MID, v, iup))
        if i_up <= 0 or r2 <= 0:
            raise sr.BenchError(f"no up current or no R2 at {temp:g} C")
        err = max(measure.window_error(v, iup, *WINDOW, MID), measure.window_error(v, idn, *WINDOW, MID))
        out[temp] = {"iup": i_up, "ibl": float(np.interp(MID, v, ibl)), "r2": r2, "err": err,
                     "unit": i_up * r2 / (CODE + 1)}
    return out


# ---- force buffer --------------------------------------------------------------

def force_deck():
    return "\n".join([
        "* pumpdc: the force buffer's output resistance", sr.includes(), stdcells(),
        *supplies(), bias(""), *tail_loads(), *bit_sources("icp", CODE),
        *bit_sources("vf", vforce_code(MID)), "vbl bleed_en 0 0", "vfe force_en 0 {vdd}",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        "iv 0 vctrl 0", "iv2 0 vc2 0",
        "xcp up upb dn dnb 0 vctrl vctrl vctrl vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp",
        ".control",
        "dc iv -20u 20u 20u", "wrdata force1.txt v(vctrl) i(vdd)", "destroy all",
        "dc iv2 -20u 20u 20u", "wrdata force2.txt v(vc2)",
        "quit", ".endc", ".end"])


def force_figures(where):
    rout = []
    for name, cols in (("force1.txt", 2), ("force2.txt", 1)):
        i, vecs = sr.wrdata(where / name, cols)
        if len(i) != 3:
            raise sr.BenchError(f"{name} holds {len(i)} points, not 3")
        rout.append(float((vecs[0][-1] - vecs[0][0]) / (i[-1] - i[0])))
        if cols == 2:
            idd = -float(vecs[1][1])
    return rout, idd


# ---- settling onto C2 ------------------------------------------------------------

def settle_deck():
    # each DAC input from a kit inverter, so its edges are a real gate's
    first, second = STEP_CODES
    t1, t2 = T_STEP, T_STEP + T_HOLD
    lines = ["* pumpdc: force path settling onto the filter", sr.includes(), stdcells(),
             *supplies(), bias(""), *tail_loads(), *bit_sources("icp", CODE),
             "vbl bleed_en 0 0", "vfe force_en 0 {vdd}",
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}"]
    for k in range(6):
        a, b = 1 - ((first >> k) & 1), 1 - ((second >> k) & 1)     # the inverter's input
        lines += [f"vd{k} vfd{k} 0 pwl(0 {{vdd*{a}}} {t1:g} {{vdd*{a}}} {t1 + 100e-12:g} {{vdd*{b}}} "
                  f"{t2:g} {{vdd*{b}}} {t2 + 100e-12:g} {{vdd*{a}}})",
                  f"xdr{k} vf{k} vfd{k} vdd 0 sg13g2_inv_1"]
    lines += ["xcp up upb dn dnb 0 vctrl vg2 vg3 vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp",
              "xlpf vctrl vg2 vg3 vc2 vc3 0 lpf",
              f"cvco vc3 0 {VC3_LOAD}",
              ".control",
              f"tran 1n {T_STEP + 2 * T_HOLD:g} 0 2n",
              "wrdata settle.txt v(vc2) v(vforce)",
              "quit", ".endc", ".end"]
    return "\n".join(lines)


def settle_figure(where):
    t, (vc2, _) = sr.wrdata(where / "settle.txt", 2)
    times = []
    for start, stop in ((T_STEP, T_STEP + T_HOLD), (T_STEP + T_HOLD, T_STEP + 2 * T_HOLD)):
        keep = (t >= start - 1e-9) & (t <= stop)
        times.append(measure.settle_time(t[keep], vc2[keep], start, SETTLE_TOL, 200e-9))
    return max(times)


# ---- forced levels ---------------------------------------------------------------

def level_deck(temps):
    vdd = sr.corner()["vdd"]
    lines = ["* pumpdc: forced levels into the filter", sr.includes(), stdcells(),
             *supplies(), bias(""), *tail_loads(), *bit_sources("icp", CODE), *bit_sources("vf", 0),
             "vbl bleed_en 0 0", "vfe force_en 0 {vdd}",
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "xcp up upb dn dnb 0 vctrl vg2 vg3 vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp",
             "xlpf vctrl vg2 vg3 vc2 vc3 0 lpf",
             f"cvco vc3 0 {VC3_LOAD}",
             ".control"]
    for temp in temps:
        lines.append(f"option temp={temp:g}")
        for level in LEVELS:
            code = vforce_code(level)
            lines += [f"alter vvf{k} dc={vdd * ((code >> k) & 1):g}" for k in range(6)]
            lines += ["op", f"echo level {temp:g} {level:g} $&v(vforce) $&v(vctrl)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def level_records(log):
    """(temp, level, vforce, vctrl) of each `level` line the deck printed."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "level":
            rows.append(tuple(float(w) for w in words[1:]))
    return rows


def level_error(rows, count):
    """Largest |vctrl - vforce| of `count` forced levels, with the level and temperature it
    was read at."""
    rows = [tuple(float(x) for x in row) for row in rows]
    if not rows or len(rows) != count or any(len(row) != 4 for row in rows):
        raise sr.BenchError(f"the level deck gave {len(rows)} readings, not {count}")
    if len({row[:2] for row in rows}) != count or not np.all(np.isfinite(rows)):
        raise sr.BenchError("the level deck's readings repeat a point or hold no number")
    temp, level, vforce, vctrl = max(rows, key=lambda row: abs(row[3] - row[2]))
    return abs(vctrl - vforce), level, temp


# ---- pump current after a step ---------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def levels(changes, start):
    """A logic level from {vdd*start}, switched at each (time, level) of `changes`."""
    points, now = [(0, f"{{vdd*{start}}}")], start
    for t, level in changes:
        if level != now:
            points += [(t, f"{{vdd*{now}}}"), (t + EDGE, f"{{vdd*{level}}}")]
            now = level
    return pwl(points)


def step_times():
    return RELEASE, RELEASE + STEP_HOLD, RELEASE + 2 * STEP_HOLD, RELEASE + 3 * STEP_HOLD


def step_deck(largest=STEP_MAX):
    # Three pumps, each on its own bias, with vctrl and vc2 held: up on, down on, neither.
    # The bleed rises in all three, as at a release, so the third pump's current is taken
    # off the other two. Code, force_en and bleed_en come through kit inverters.
    release, up_step, down_step, stop = step_times()
    lines = ["* pumpstep: pump currents after release and code steps", sr.includes(), stdcells(),
             *supplies(), *bit_sources("vf", vforce_code(MID))]
    for k in range(6):
        changes = [(up_step, 1 - ((STEP_CODE >> k) & 1)), (down_step, 1 - ((CODE >> k) & 1))]
        lines.append(f"vkd{k} kd{k} 0 {levels(changes, 1 - ((CODE >> k) & 1))}")
    lines += [f"vfed fed 0 {levels([(release, 1)], 0)}", f"vbld bld 0 {levels([(release, 0)], 1)}"]
    for t, up, dn in (("a", 1, 0), ("b", 0, 1), ("c", 0, 0)):
        lines += [bias(t, vforce=f"vfo{t}"), *tail_loads(t),
                  *[f"xk{k}{t} icp{k}{t} kd{k} vdd 0 sg13g2_inv_1" for k in range(6)],
                  f"xfe{t} fe{t} fed vdd 0 sg13g2_inv_1", f"xbl{t} bl{t} bld vdd 0 sg13g2_inv_1",
                  f"vu{t} up{t} 0 {{vdd*{up}}}", f"vub{t} upb{t} 0 {{vdd*{1 - up}}}",
                  f"vd{t} dn{t} 0 {{vdd*{dn}}}", f"vdb{t} dnb{t} 0 {{vdd*{1 - dn}}}",
                  f"vs{t} vc{t} 0 {MID:g}", f"vs2{t} vct{t} 0 {MID:g}",
                  f"xcp{t} up{t} upb{t} dn{t} dnb{t} 0 vc{t} vc{t} vc{t} vct{t} "
                  + " ".join(f"icp{k}{t}" for k in range(6))
                  + f" bl{t} fe{t} vfo{t} iref{t} vdd 0 cp"]
    # Gear, because the trapezoidal rule left a point-to-point ringing of 30 uA in the held
    # sources' currents after every event, undamped over the whole hold
    lines += [".option method=gear klu",
              ".control",
              f"tran 1n {stop:.6g} 0 {largest:.6g}",
              "wrdata step.txt i(vsa) i(vsb) i(vsc)",
              "quit", ".endc", ".end"]
    return "\n".join(lines)


def step_currents(where):
    """Time and the up, down and bleed currents, each as a magnitude, from the step deck."""
    t, (ia, ib, ic) = sr.wrdata(where / "step.txt", 3)
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, ia, ib, ic = t[keep], ia[keep], ib[keep], ic[keep]
    return t, ia - ic, ic - ib, -ic


def current_settle(t, i, start, stop, tol=ICP_TOL, final=STEP_FINAL):
    """Time from `start` until `i` stays within `tol` (a share) of its final value, the
    time-weighted mean over the last `final` seconds before `stop`. That stretch must lie
    within tol / 4 of it, or the current is still moving. The time the current last leaves
    the band is interpolated between samples."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if len(t) < 3 or len(t) != len(i) or not np.all(np.diff(t) > 0) or not np.all(np.isfinite(i)):
        raise sr.BenchError("the pump's current record is short, garbled or out of order")
    if t[0] > start or t[-1] < stop * (1 - 1e-9) or stop - final <= start:
        raise sr.BenchError(f"the pump's current record does not cover {start:g} to {stop:g} s")
    keep = (t >= start) & (t <= stop)
    t, i = t[keep], i[keep]
    tail = t >= stop - final
    if np.count_nonzero(tail) < 3:
        raise sr.BenchError(f"fewer than 3 points in the last {final:g} s of a hold")
    last = np.trapezoid(i[tail], t[tail]) / (t[tail][-1] - t[tail][0])
    if last == 0 or np.max(np.abs(i[tail] / last - 1)) > tol / 4:
        raise sr.BenchError("the pump's current still moves at the end of a hold: no final value")
    outside = np.nonzero(np.abs(i / last - 1) > tol)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    edge = last * (1 + tol * np.sign(i[k] / last - 1))
    share = (edge - i[k]) / (i[k + 1] - i[k])
    return float(t[k] + share * (t[k + 1] - t[k]) - start)


def step_settles(t, currents):
    """Settling times of each current over each event: rows release, 14 to 16, 16 to 14."""
    release, up_step, down_step, stop = step_times()
    return np.array([[current_settle(t, i, start, end) for i in currents]
                     for start, end in ((release, up_step), (up_step, down_step), (down_step, stop))])


# ---- charge per pulse width ------------------------------------------------------------

def pulse_pair(name, windows):
    """A pulse and its complement, high over each (rise, fall) of `windows`."""
    high, low = [(0, "0")], [(0, "{vdd}")]
    for rise, fall in windows:
        high += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
        low += [(rise, "{vdd}"), (rise + EDGE, "0"), (fall, "0"), (fall + EDGE, "{vdd}")]
    return [f"v{name} {name}d 0 {pwl(high)}", f"v{name}b {name}bd 0 {pwl(low)}"]


def pulsed_deck(title, bleed, ups, dns, stop):
    """Pump and bias with vctrl and vc2 held at 0.6 V, force_en low, bleed_en switched at
    (time, value) of its list, PFD pulses through kit buffers. Records i(vs), v(dum)."""
    lines = [f"* pumpstep: {title}", sr.includes(), stdcells("sg13g2_buf_2"), *supplies(), bias(""),
             *tail_loads(), *bit_sources("vf", vforce_code(MID)), *bit_sources("icp", CODE),
             f"vs vctrl 0 {MID:g}", f"vs2 vc2 0 {MID:g}", "vfe force_en 0 0",
             f"vbl bleed_en 0 {levels(bleed[1:], bleed[0][1])}",
             *pulse_pair("up", ups), *pulse_pair("dn", dns),
             "xbu up upd vdd 0 sg13g2_buf_2", "xbub upb upbd vdd 0 sg13g2_buf_2",
             "xbd dn dnd vdd 0 sg13g2_buf_2", "xbdb dnb dnbd vdd 0 sg13g2_buf_2",
             "cwu up 0 8f", "cwub upb 0 8f", "cwd dn 0 8f", "cwdb dnb 0 8f",
             "xcp up upb dn dnb 0 vctrl vctrl vctrl vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp",
             # the edges set the steps: a 2 ns largest step and reltol 3e-3 moved both gains by
             # 0.1 % at most, in 0.8x the Newton iterations
             ".option klu reltol=3e-3",
             ".control",
             f"tran 10p {stop:.6g} 0 2n",
             "wrdata pulsed.txt i(vs) v(xcp.dum)",
             "quit", ".endc", ".end"]
    return "\n".join(lines)


def gain_deck(kind):
    # the bleed rises as at a release; the widening starts LEAD_CYCLES later
    ups, dns = [], []
    for k in range(LEAD_CYCLES + WIDE_CYCLES):
        widen = 0.0
        if k >= LEAD_CYCLES:
            sign = 1 if kind == "sustained" or (k - LEAD_CYCLES) % 2 == 0 else -1
            widen = sign * WIDEN
        ups.append((k * TREF + UP_PULSE[0] - widen, k * TREF + UP_PULSE[1]))
        dns.append((k * TREF + GAIN_DN[0], k * TREF + GAIN_DN[1]))
    return pulsed_deck(f"charge per pulse width, {kind} widening", [(0, 0), (0.2e-9, 1)],
                       ups, dns, (LEAD_CYCLES + WIDE_CYCLES) * TREF)


def pulsed_record(where):
    t, (i, dum) = sr.wrdata(where / "pulsed.txt", 2)
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], i[keep], dum[keep]


def cumulative_charge(t, i):
    t, i = np.asarray(t, float), np.asarray(i, float)
    if len(t) < 3 or len(t) != len(i) or not np.all(np.diff(t) > 0) or not np.all(np.isfinite(i)):
        raise sr.BenchError("the pump's current record is short, garbled or out of order")
    return t, np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))


def cycle_means(t, i, count):
    """Mean current of each of the first `count` cycles from t = 0."""
    t, q = cumulative_charge(t, i)
    if t[0] > 0 or t[-1] < count * TREF * (1 - 1e-9):
        raise sr.BenchError(f"the pump's current record does not cover {count} cycles")
    return np.diff(np.interp(np.arange(count + 1) * TREF, t, q)) / TREF


def pulse_gains(sustained, alternating, lead=LEAD_CYCLES, cycles=GAIN_CYCLES, widen=WIDEN,
                icp=ICP_DESIGN):
    """Charge per unit of widening over `icp` from the cycle means of the two runs, over
    `cycles` of the widening: the sustained against the alternating run's same cycles, and the
    alternating run's widened cycles against its narrowed ones."""
    sustained, alternating = np.asarray(sustained, float), np.asarray(alternating, float)
    need = lead + cycles[1]
    if min(len(sustained), len(alternating)) < need or not (widen > 0 and icp > 0):
        raise sr.BenchError(f"the gain runs hold fewer than {need} cycles")
    read = np.arange(lead + cycles[0] - 1, need)
    if not np.all(np.isfinite(sustained[read])) or not np.all(np.isfinite(alternating[read])):
        raise sr.BenchError("the gain runs' cycles hold no number")
    wide, narrow = read[(read - lead) % 2 == 0], read[(read - lead) % 2 == 1]
    gain_sustained = np.mean(sustained[read] - alternating[read]) * TREF / (widen * icp)
    gain_alternating = (np.mean(alternating[wide]) - np.mean(alternating[narrow])) * TREF / (2 * widen * icp)
    return float(gain_sustained), float(gain_alternating)


def gain_agreement(gain_sustained, gain_alternating):
    """|sustained / alternating - 1| in %."""
    if not (gain_alternating > 0 and np.isfinite(gain_sustained)):
        raise sr.BenchError(f"no alternating gain to compare with ({gain_alternating:g})")
    return 100 * abs(gain_sustained / gain_alternating - 1)


# ---- charge at the release ------------------------------------------------------

def release_hold_deck(temps):
    # The pump's settled draw on the filter after a release: each level's pump with vctrl
    # and vc2 held, force off, bleed on, PFD cleared.
    lines = ["* pumpstep: settled currents after the release", sr.includes(), stdcells(),
             *supplies(), *bit_sources("icp", CODE), "vfe force_en 0 0", "vbl bleed_en 0 {vdd}",
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}"]
    for t, level in zip("abc", LEVELS):
        lines += [*bit_sources(f"vf{t}", vforce_code(level)), bias(t, vf=f"vf{t}", vforce=f"vfo{t}"),
                  *tail_loads(t), f"vh{t} vc{t} 0 {level:g}", f"vh2{t} v2{t} 0 {level:g}",
                  f"xcp{t} up upb dn dnb 0 vc{t} vc{t} vc{t} v2{t} icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en "
                  f"vfo{t} iref{t} vdd 0 cp"]
    lines.append(".control")
    for temp in temps:
        lines += [f"option temp={temp:g}", "op"]
        lines += [f"echo hold {temp:g} {level:g} $&i(vh{t}) $&i(vh2{t})" for t, level in zip("abc", LEVELS)]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def hold_records(log):
    """{(temp, level): (current drawn from vctrl, from vc2)} of each `hold` line printed."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "hold":
            temp, level, ivctrl, ivc2 = (float(w) for w in words[1:])
            found[temp, level] = (-ivctrl, -ivc2)
    return found


def release_deck(temps, held):
    # Pump, bias and filter at each level with force_en, bleed_en and the release edge
    # through kit inverters, the PFD held cleared. A source beside each pump gives back the
    # settled current the pump draws once released (`held`, from the hold deck at the same
    # level and temperature), scaled by bleed_en so it follows the real edge: the filter
    # stays at the level as it does in lock, where the up pulses carry the bleed, and what
    # the ammeters integrate is the release's own charge, nothing taken from this run.
    # The PFD's rst has no path into the pump while its outputs are held, so it is left out.
    vdd = sr.corner()["vdd"]
    lines = ["* pumpstep: charge into the filter at the release", sr.includes(), stdcells(),
             *supplies(), *bit_sources("icp", CODE),
             f"vfed fed 0 {levels([(RELEASE, 1)], 0)}", f"vbld bld 0 {levels([(RELEASE, 0)], 1)}",
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}"]
    saved = []
    for t, level in zip("abc", LEVELS):
        lines += [*bit_sources(f"vf{t}", vforce_code(level)), bias(t, vf=f"vf{t}", vforce=f"vfo{t}"),
                  *tail_loads(t),
                  f"xfe{t} fe{t} fed vdd 0 sg13g2_inv_1", f"xbl{t} bl{t} bld vdd 0 sg13g2_inv_1",
                  f"xcp{t} up upb dn dnb 0 vp{t} vgp{t} vgq{t} vq{t} icp0 icp1 icp2 icp3 icp4 icp5 bl{t} fe{t} "
                  f"vfo{t} iref{t} vdd 0 cp",
                  # the settled currents in uA, set for each temperature below
                  f"vk{t} k{t} 0 0", f"vk2{t} k2{t} 0 0",
                  f"bh{t} 0 vp{t} i=1e-6*v(k{t})*v(bl{t})/{vdd:g}",
                  f"bh2{t} 0 vq{t} i=1e-6*v(k2{t})*v(bl{t})/{vdd:g}",
                  f"vm{t} vp{t} vc{t} 0", f"vm2{t} vq{t} v2{t} 0", f"vm3{t} vgp{t} vg{t} 0", f"vm4{t} vgq{t} vh{t} 0",
                  f"xlpf{t} vc{t} vg{t} vh{t} v2{t} vc3{t} 0 lpf", f"cvco{t} vc3{t} 0 {VC3_LOAD}",
                  f".nodeset v(vc{t})={level:g} v(v2{t})={level:g} v(vc3{t})={level:g} "
                  f"v(xcp{t}.fo)={level:g}"]
        saved += [f"i(vm{t})", f"i(vm2{t})", f"i(vm3{t})", f"i(vm4{t})", f"v(fe{t})"]
    lines.append(".control")
    for k, temp in enumerate(temps):
        lines.append(f"option temp={temp:g}")
        for t, level in zip("abc", LEVELS):
            if (temp, level) not in held:
                raise sr.BenchError(f"the hold deck gave no current at {level:g} V, {temp:g} C")
            ivctrl, ivc2 = held[temp, level]
            lines += [f"alter vk{t} dc={ivctrl * 1e6:.6e}", f"alter vk2{t} dc={ivc2 * 1e6:.6e}"]
        lines += [f"tran 10p {RELEASE + RELEASE_WINDOW + 10e-9:.6g} 0 {RELEASE_MAX:.6g}",
                  f"wrdata release{k}.txt " + " ".join(saved), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def release_records(path, vdd):
    """{level: (t, current into the filter, time force_en falls)} from a release record."""
    t, vecs = sr.wrdata(path, 5 * len(LEVELS))
    keep = np.concatenate(([True], np.diff(t) > 0))
    found = {}
    for k, level in enumerate(LEVELS):
        i1, i2, i3, i4, fe = (v[keep] for v in vecs[5 * k:5 * k + 5])
        falls = measure.crossings(t[keep], fe, vdd / 2, rising=False)
        if len(falls) != 1:
            raise sr.BenchError(f"force_en fell {len(falls)} times at {level:g} V, not once")
        found[level] = (t[keep], i1 + i2 + i3 + i4, float(falls[0]))
    return found


def release_charge(t, i, t_edge, t_fall, window=RELEASE_WINDOW, late=RELEASE_LATE):
    """Charge of `i` from `t_edge`, the release edge at the drivers' inputs, to `window` after
    `t_fall`, when force_en falls, and the part of it later than `late` after `t_fall`."""
    t, q = cumulative_charge(t, i)
    if not (0 < late < window) or not (t[0] <= t_edge <= t_fall):
        raise sr.BenchError(f"the release edge at {t_edge:g} s does not precede force_en's fall "
                            f"at {t_fall:g} s within the record")
    if t[-1] < (t_fall + window) * (1 - 1e-12):
        raise sr.BenchError(f"the current record does not cover {window:g} s from {t_fall:g} s")
    start, split, stop = np.interp([t_edge, t_fall + late, t_fall + window], t, q)
    return float(stop - start), float(stop - split)


def release_worst(cases, count):
    """From (temp, level, charge, late charge) of `count` cases: the largest |charge| and the
    largest |late charge|, each as (magnitude, signed value, level, temp)."""
    cases = [tuple(float(x) for x in case) for case in cases]
    if count < 1 or len(cases) != count or any(len(case) != 4 for case in cases):
        raise sr.BenchError(f"the release decks gave {len(cases)} cases, not {count}")
    if len({case[:2] for case in cases}) != count or not np.all(np.isfinite(cases)):
        raise sr.BenchError("the release cases repeat a point or hold no number")
    out = []
    for column in (2, 3):
        worst = max(cases, key=lambda case: abs(case[column]))
        out.append((abs(worst[column]), worst[column], worst[1], worst[0]))
    return out


# ---- vforce DAC --------------------------------------------------------------------

def dac_deck():
    lines = ["* pumpdc: vforce DAC transfer", sr.includes(), stdcells(), *supplies(),
             *bit_sources("vf", 0), bias(""), *tail_loads(),
             "xdir iref iref 0 0 sg13_lv_nmos w=5u l=6u m=4", ".control"]
    for code in range(64):
        lines += [f"alter vvf{k} dc={float(sr.corner()['vdd']) * ((code >> k) & 1):g}" for k in range(6)]
        lines += ["op", f"echo code {code} vforce $&v(vforce)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def dac_figures(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "code" and words[2] == "vforce":
            found[int(words[1])] = float(words[3])
    if sorted(found) != list(range(64)):
        raise sr.BenchError(f"the DAC deck printed {len(found)} of 64 codes")
    codes = np.arange(64)
    volts = np.array([found[c] for c in codes])
    return measure.dac_error(codes, volts, VFORCE0, VFORCE_STEP), volts


# ---- benches ----------------------------------------------------------------------

def pumpdc():
    corner = sr.corner()
    temps = sorted({corner["temp"], *LEVEL_TEMPS})

    where = sr.folder("dc")
    sr.run(dc_deck(temps), where, "dc", minutes=5)
    dc = dc_figures(where, temps)
    here = dc[corner["temp"]]

    where = sr.folder("level")
    log = sr.run(level_deck(temps), where, "level", minutes=5)
    level_err, level_worst, level_temp = level_error(level_records(log), len(temps) * len(LEVELS))

    where = sr.folder("force")
    sr.run(force_deck(), where, "force", minutes=5)
    rout, idd_force = force_figures(where)

    where = sr.folder("settle")
    sr.run(settle_deck(), where, "settle", minutes=10)
    settle = settle_figure(where)

    where = sr.folder("dac")
    log = sr.run(dac_deck(), where, "dac", minutes=5)
    (dac_err, dac_dnl), volts = dac_figures(log)

    sr.figure("cp_window_err_pct", 100 * max(x["err"] for x in dc.values()))
    sr.figure("icp_r2_unit_mv", 1e3 * here["unit"])
    sr.figure("icp_r2_unit_m40_mv", 1e3 * dc[-40.0]["unit"])
    sr.figure("icp_r2_unit_125_mv", 1e3 * dc[125.0]["unit"])
    sr.figure("icp_r2_track_pct", 100 * measure.tracking_error([x["unit"] for x in dc.values()],
                                                                UNIT * R2_DESIGN))
    sr.figure("bleed_ratio", here["ibl"] / here["iup"])
    sr.figure("icp_ua", here["iup"] * 1e6)
    sr.figure("force_level_err_mv", level_err * 1e3)
    sr.figure("force_level_worst_v", level_worst)
    sr.figure("force_level_worst_temp_c", level_temp)
    sr.figure("force_rout_vctrl_ohm", rout[0])
    sr.figure("force_rout_vc2_ohm", rout[1])
    sr.figure("pump_idd_force_ma", idd_force * 1e3)
    sr.figure("force_settle_ns", settle * 1e9)
    sr.figure("vforce_err_mv", dac_err * 1e3)
    sr.figure("vforce_dnl_mv", dac_dnl * 1e3)
    sr.figure("vforce_000_v", volts[0])
    sr.figure("vforce_063_v", volts[-1])


def pumpstep():
    where = sr.folder("step")
    sr.run(step_deck(), where, "step", minutes=10)
    t, up, down, bleed = step_currents(where)
    settles = step_settles(t, (up, down, bleed))
    stop = step_times()[-1]
    final = t >= stop - STEP_FINAL

    means = {}
    for kind in ("sustained", "alternating"):
        where = sr.folder(f"gain_{kind}")
        sr.run(gain_deck(kind), where, "gain", minutes=10)
        t, i, _ = pulsed_record(where)
        means[kind] = cycle_means(t, i, LEAD_CYCLES + WIDE_CYCLES)
    gain_sustained, gain_alternating = pulse_gains(means["sustained"], means["alternating"])

    where = sr.folder("hold")
    held = hold_records(sr.run(release_hold_deck(RELEASE_TEMPS), where, "hold", minutes=5))
    where = sr.folder("release")
    sr.run(release_deck(RELEASE_TEMPS, held), where, "release", minutes=15)
    cases = []
    for k, temp in enumerate(RELEASE_TEMPS):
        records = release_records(where / f"release{k}.txt", sr.corner()["vdd"])
        for level, (t, i, t_fall) in records.items():
            cases.append((temp, level, *release_charge(t, i, RELEASE, t_fall)))
    total, late = release_worst(cases, len(RELEASE_TEMPS) * len(LEVELS))

    sr.figure("icp_settle_ns", settles.max() * 1e9)
    for name, row in zip(("release", "14_16", "16_14"), settles):
        sr.figure(f"icp_settle_{name}_ns", row.max() * 1e9)
    for name, column in zip(("up", "down", "bleed"), settles.T):
        sr.figure(f"icp_settle_{name}_ns", column.max() * 1e9)
    for name, i in (("up", up), ("down", down), ("bleed", bleed)):
        sr.figure(f"icp_{name}_ua", np.mean(i[final]) * 1e6)
    sr.figure("icp_gain_sustained", gain_sustained)
    sr.figure("icp_gain_alternating", gain_alternating)
    sr.figure("icp_gain_agreement_pct", gain_agreement(gain_sustained, gain_alternating))
    for name, (size, signed, level, temp) in (("release_charge", total), ("release_charge_late", late)):
        sr.figure(f"{name}_pc", size * 1e12)
        sr.figure(f"{name}_signed_pc", signed * 1e12)
        sr.figure(f"{name}_worst_v", level)
        sr.figure(f"{name}_worst_temp_c", temp)


def body():
    benches = {"pumpdc": pumpdc, "pumpstep": pumpstep}
    mode = sys.argv[1] if len(sys.argv) > 1 else "pumpdc"
    if mode not in benches:
        raise sr.BenchError(f"unknown bench {mode}")
    benches[mode]()


if __name__ == "__main__":
    sr.main(body)
