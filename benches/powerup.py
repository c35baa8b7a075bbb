"""The powerup bench: supply ramp, enable and disable of the vdd33 blocks.

The second review of the plan, case 6: no other bench sees the npn13G2 while the supplies
rise, while the bias starts, or while the blocks are disabled, and the Vce and Veb limits
hold then too (Epicycle-Tx architecture, section "Blocks, ports and budgets": every npn13G2
keeps Vce under 1.4 V and reverse Veb under 1.0 V at power-up and disable).

Deck: the bias block feeding the oscillator, CML cells 1 and 2 (cell 1 on the oscillator,
cell 2 on cell 1, mod and program inputs at their CML levels) and the buffer into the
serializer's load. Both supplies rise from 0 in 50 ns with en low; en rises at 100 ns and
falls at 400 ns; the run ends at 500 ns. 50 steps a VCO cycle.

Figures:
  npn_vce_max_v, npn_veb_max_v  largest Vce and reverse Veb of every npn13G2 of the deck
                                over the whole run.
  bias_start_ns   from en to the oscillator's tail reference (the bias block's itail_vco
                  current) at 90 % of its value at 350 ns.
  osc_start_ns    from en to the oscillator's swing at 90 % of its value over 330..400 ns.
  off_current_ua  vdd33 current at 500 ns, everything disabled.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun as sr  # noqa: E402

T_EN, T_OFF, T_END = 100e-9, 400e-9, 500e-9
TOP = [
    "xbias en iref_cp itail_vco_pin itail_c1 itail_c2 itail_buf vforce vdd33 vdd 0 bias",
    "xvco outp outn vctrl b0 b1 b2 b3 b4 en vbias itail_vco vdd33 0 vco",
    "xc1 outp outn mo2p mo2n pp1 pn1 fdp fdn o1p o1n itail_c1 vdd33 0 cml23",
    "xc2 o1p o1n mi2p mi2n pp2 pn2 mo2p mo2n o2p o2n itail_c2 vdd33 0 cml23",
    "xbuf outp outn clkp clkn itail_buf vdd33 0 buf",
]


def deck(c, checks, saves):
    vdd, vdd33 = c["vdd"], c["vdd33"]
    step = 1 / 3.125e9 / 50
    return f"""* Epicycle-Tx power-up, enable and disable of the vdd33 blocks, corner {c['name']}
{sr.includes()}
vs33 vdd33 0 pwl(0 0 50n {vdd33})
vs vdd 0 pwl(0 0 50n {vdd})
ven en 0 pwl(0 0 {T_EN:.4g} 0 {T_EN + 0.1e-9:.4g} {vdd} {T_OFF:.4g} {vdd} {T_OFF + 0.1e-9:.4g} 0)
vc vctrl 0 0.6
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 {vdd}
* program and mod inputs of cells 1 and 2 at their CML levels (p = 1, mod-in from the chain)
bp1 pp1 0 v = v(vdd33)
bn1 pn1 0 v = v(vdd33) - 0.3
bp2 pp2 0 v = v(vdd33)
bn2 pn2 0 v = v(vdd33) - 0.3
bm2 mi2p 0 v = v(vdd33) - 0.3
bn3 mi2n 0 v = v(vdd33)
vit itail_vco_pin itail_vco 0
{TOP[0]}
{TOP[1]}
{TOP[2]}
{TOP[3]}
{TOP[4]}
cl1 clkp 0 150f
cl2 clkn 0 150f
.control
save v(outp) v(outn) i(vit) i(vs33) {saves}
tran {step:.4g} {T_END:.4g} 0 {step:.4g}
wrdata pu.txt v(outp)-v(outn) i(vit) i(vs33)
{checks}
.endc
.end
"""


def main():
    c = sr.corner()
    where = sr.folder("powerup")
    texts = [Path(sr.signoff_env("SIGNOFF_NETLIST")).read_text()]
    npn = sr.npn_terminals(sr.subcircuits(*texts), [line.split() for line in TOP])
    if not npn:
        raise sr.BenchError("no npn13G2 found in the deck's blocks")
    found = sr.measures(sr.run(deck(c, sr.npn_measures(npn), sr.npn_saves(npn)), where, "powerup"))
    t, (osc, itail, i33) = sr.wrdata(where / "pu.txt", 3)

    def rise(signal, t_final0, t_final1):
        final = np.max(np.abs(signal[(t > t_final0) & (t < t_final1)]))
        env = np.maximum.accumulate(np.abs(np.where(t >= T_EN, signal, 0)))
        reached = t[(t >= T_EN) & (env >= 0.9 * final)]
        if final <= 0 or reached.size == 0:
            raise sr.BenchError("no start after the enable")
        return (reached[0] - T_EN) * 1e9

    vce, veb = sr.npn_peaks(found, len(npn))
    sr.figure("npn_vce_max_v", vce)
    sr.figure("npn_veb_max_v", veb)
    sr.figure("bias_start_ns", rise(itail, 340e-9, 360e-9))
    sr.figure("osc_start_ns", rise(osc, 330e-9, 400e-9))
    sr.figure("off_current_ua", abs(float(i33[-1])) * 1e6)


if __name__ == "__main__":
    sr.main(main)
