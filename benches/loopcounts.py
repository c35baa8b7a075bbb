# =============================================================================
# loopcounts.py: the loop benches' oscillator counts and calibration
# =============================================================================

from pathlib import Path

from benches import loopmeasure as lm
from benches import measure
from benches import spicerun as sr

FREF      = 125e6
WORD      = 3172232
NINT      = 25
RATIO     = NINT + WORD / 2**24
TARGET    = RATIO * FREF
COUNTS_V  = (0.35, 0.6, 0.85)
OSC_START = 6e-9          # oscillator and cell 1 start-up before a count
OSC_READ  = 1.5e-9        # count window at the end of each transient
OSC_STEPS = 50            # time steps a cycle, as run B's whole-loop deck
WIRE      = 10e-15        # inter-block wire load


def bits(name, value, count, vdd):
    return "\n".join(f"v{name}{k} {name}{k} 0 {vdd if value >> k & 1 else 0}" for k in range(count))


def stdcells():
    text = Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text().lower()
    return "" if ".subckt sg13g2_inv_1 " in text else ".include sg13g2_stdcell.spice"


def tails(names):
    return "\n".join(f"xd{n} {n} {n} 0 0 sg13_hv_nmos w=2u l=1u" for n in names)


# -----------------------------------------------------------------------------
# Oscillator counts
# -----------------------------------------------------------------------------

def osc_deck(c, band, levels):
    """The transistor oscillator loaded by cell 1 and the buffer, 50 uA into each tail, its
    control through the loop filter: one transient from the operating point for each level."""
    vdd, vdd33 = c["vdd"], c["vdd33"]

    # Keep run B's step. Trap reads an LC oscillator low by (2 pi f h)^2 / 12, so counts at
    # 108 steps a cycle read 1015 ppm (30 mV of vctrl) above run B's oscillator.
    step = 1 / (TARGET * OSC_STEPS)
    stop = OSC_START + OSC_READ
    runs = []
    for k, v in enumerate(levels):
        runs += [f"alter vc dc={v:.4f}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                 f"wrdata osc{k}.txt v(outp)-v(outn) v(vc3)", "destroy all"]
    run_lines = "\n".join(runs)
    return f"""* loop bench: oscillator counts, band {band}
{sr.includes()}
{stdcells()}
vs33 vdd33 0 {vdd33}
vs vdd 0 {vdd}
ven en 0 {vdd}
{bits("b", band, 5, vdd)}
* control through the filter, as in the loop: the varactors put about 11 mV at twice the
* oscillator's frequency on vc3, which raises the count by 200 ppm against an ideal source
vc vsource 0 {levels[0]:.4f}
xlpf vsource vsource vsource vc2 vc3 0 lpf
iv vdd33 iv 50u
ib vdd33 ib 50u
xvco outp outn vc3 b0 b1 b2 b3 b4 en vbias iv vdd33 0 vco
xbuf outp outn bp bn ib vdd33 0 buf
cbp bp 0 150f
cbn bn 0 150f
* cell 1, dividing by 2: powered up over 0.5 ns and joined to the outputs over 0.6 to 0.65 ns,
* because neither an operating point with a powered cml23 nor a first time point with an
* unpowered one on the outputs converges. The join is a conductance ramped to 1 S: an ideal
* switch's step failed the time step at run B's step (slow, band 28).
vs33c vdd33c 0 pwl(0 0 0.5n {vdd33})
ic1 vdd33c i1 pwl(0 0 0.5n 50u)
bmip mip 0 v = v(vdd33c) - 0.3
bmin min 0 v = v(vdd33c)
bpp pp 0 v = v(vdd33c) - 0.3
bpn pn 0 v = v(vdd33c)
vcon con 0 pwl(0 0 0.6n 0 0.65n 1)
bckp outp ckp1 i = v(outp, ckp1) * (1e-12 + v(con))
bckn outn ckn1 i = v(outn, ckn1) * (1e-12 + v(con))
xc1 ckp1 ckn1 mip min pp pn mop mon op on i1 vdd33c 0 cml23
cw1 op 0 {WIRE}
cw2 on 0 {WIRE}
cw3 mop 0 {WIRE}
cw4 mon 0 {WIRE}
ikick 0 xvco.tp pulse(0 1m 0.1n 10p 10p 50p 1)
.control
save v(outp) v(outn) v(vc3)
{run_lines}
quit
.endc
.end
"""


def osc_counts(c, where, band, levels, name):
    """(vc3, frequency) over the count window for each source level. vc3 is read, not taken
    as the source's level: the oscillator's start-up lifts it by about 6 mV, and it relaxes
    through R3 over some 20 ns."""
    sr.run(osc_deck(c, band, levels), where, name, minutes=10)
    out = []
    for k in range(len(levels)):
        t, (v, vc3) = sr.wrdata(where / f"osc{k}.txt", 2)
        try:
            level = lm.window_mean(t, vc3, OSC_START, OSC_START + OSC_READ)
            out.append((level, measure.frequency(t, v, OSC_START, OSC_START + OSC_READ)))
        except measure.MeasureError as error:
            raise sr.BenchError(f"band {band} at {levels[k]} V: {error}") from None
    return out


def calibrate(c, where):
    """Band search at 0.6 V, counts in the chosen band, and the codes the logic derives."""
    searched = {}

    def search(band):
        searched[band] = osc_counts(c, where, band, [COUNTS_V[1]], f"search_band{band:02d}")[0]
        return searched[band][1]

    try:
        band, _ = lm.band_search(search, TARGET)
        low, high = osc_counts(c, where, band, [COUNTS_V[0], COUNTS_V[2]], f"counts_band{band:02d}")
        levels, counts = (list(x) for x in zip(low, searched[band], high))
        vlock, kvco, coeffs = lm.lock_point(levels, counts, TARGET)
        return {"band": band, "levels": levels, "counts": counts, "vlock": vlock, "kvco": kvco, "coeffs": coeffs,
                "icp_code": lm.pump_code(kvco), "vf_code": lm.vforce_code(vlock)}
    except measure.MeasureError as error:
        raise sr.BenchError(f"calibration: {error}") from None
