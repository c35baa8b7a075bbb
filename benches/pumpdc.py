# ==============================================================================
# pumpdc.py: pump currents, Icp x R2, force path, vforce DAC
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
R2_DESIGN = 6.0e3            # Icp x R2 a code step aims at UNIT x R2_DESIGN = 75 mV
WINDOW = (0.35, 0.85)
MID = 0.6
VFORCE0, VFORCE_STEP = 0.30, 0.01
STEP_CODES = (5, 55)         # 0.35 and 0.85 V, up then down
T_STEP = 20e-9               # first code change
T_HOLD = 1.5e-6              # time at each code
SETTLE_TOL = 1e-3
VC3_LOAD = "1p"              # the varactors' input at 0.35 V, the largest in the window


def vforce_code(volts):
    return int(round((volts - VFORCE0) / VFORCE_STEP))


def bit_sources(prefix, code):
    return [f"v{prefix}{k} {prefix}{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(6)]


def stdcells():
    text = Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text().lower()
    return "" if ".subckt sg13g2_inv_1 " in text else ".include sg13g2_stdcell.spice"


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

def dc_deck(temps):
    lines = ["* pumpdc: up, down and bleed currents over vctrl", sr.includes(), stdcells(),
             *supplies(), *bit_sources("icp", CODE), *bit_sources("vf", vforce_code(MID)),
             "vfe force_en 0 0"]
    for t, up, dn, bleed in (("a", 1, 0, 0), ("b", 0, 1, 0), ("c", 0, 0, 1)):
        lines += [bias(t, vforce=f"vfo{t}"), *tail_loads(t),
                  f"vu{t} up{t} 0 {{vdd*{up}}}", f"vub{t} upb{t} 0 {{vdd*{1 - up}}}",
                  f"vd{t} dn{t} 0 {{vdd*{dn}}}", f"vdb{t} dnb{t} 0 {{vdd*{1 - dn}}}",
                  f"vbl{t} bl{t} 0 {{vdd*{bleed}}}", f"vm{t} vsw vc{t} 0",
                  f"xcp{t} up{t} upb{t} dn{t} dnb{t} vc{t} vc{t} icp0 icp1 icp2 icp3 icp4 icp5 "
                  f"bl{t} force_en vfo{t} iref{t} vdd 0 cp"]
    lines += ["vs vsw 0 0.6",
              "vr2 r2a 0 1", "xr2 r2a 0 r2c 0 lpf",
              ".control"]
    for k, temp in enumerate(temps):
        lines += [f"option temp={temp:g}", "dc vs 0.25 0.95 0.025",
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
        *bit_sources("vf", vforce_code(MID)), "vbl bleed_en 0 {vdd}", "vfe force_en 0 {vdd}",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        "iv 0 vctrl 0", "iv2 0 vc2 0",
        "xcp up upb dn dnb vctrl vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp",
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
             "vbl bleed_en 0 {vdd}", "vfe force_en 0 {vdd}",
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}"]
    for k in range(6):
        a, b = 1 - ((first >> k) & 1), 1 - ((second >> k) & 1)     # the inverter's input
        lines += [f"vd{k} vfd{k} 0 pwl(0 {{vdd*{a}}} {t1:g} {{vdd*{a}}} {t1 + 100e-12:g} {{vdd*{b}}} "
                  f"{t2:g} {{vdd*{b}}} {t2 + 100e-12:g} {{vdd*{a}}})",
                  f"xdr{k} vf{k} vfd{k} vdd 0 sg13g2_inv_1"]
    lines += ["xcp up upb dn dnb vctrl vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd 0 cp",
              "xlpf vctrl vc2 vc3 0 lpf",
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


def body():
    corner = sr.corner()
    temps = sorted({corner["temp"], -40.0, 125.0})

    where = sr.folder("dc")
    sr.run(dc_deck(temps), where, "dc", minutes=5)
    dc = dc_figures(where, temps)
    here = dc[corner["temp"]]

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
    sr.figure("force_rout_vctrl_ohm", rout[0])
    sr.figure("force_rout_vc2_ohm", rout[1])
    sr.figure("pump_idd_force_ma", idd_force * 1e3)
    sr.figure("force_settle_ns", settle * 1e9)
    sr.figure("vforce_err_mv", dac_err * 1e3)
    sr.figure("vforce_dnl_mv", dac_dnl * 1e3)
    sr.figure("vforce_000_v", volts[0])
    sr.figure("vforce_063_v", volts[-1])


if __name__ == "__main__":
    sr.main(body)
