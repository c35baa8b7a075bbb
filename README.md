# Epicycle-Tx

A fractional-N transmit clock PLL for a 6.25 Gb/s serializer in IHP SG13G2. It makes the
3.125 GHz half-rate clock from a 125 MHz reference, covers 3.0625 to 3.1875 GHz, and trims the
rate in steps of 125 MHz / 2^24 = 7.45 Hz with a pipelined fourth-order MASH 2-1-1. It runs
from 3.3 V (oscillator, CML divider cells, buffer) and 1.2 V (CMOS, pump, logic), each +-5 %,
over -40 to 125 C. The analog blocks are transistor-level ngspice subcircuits on the kit; the
modulator is synthesisable SystemVerilog checked bit for bit against a NumPy reference.

This is the first whole product (issue "the whole loop at the typical corner"): every analog
block exists as a first cut in transistors, the MASH and the modulus encoder exist in RTL, and
the whole loop is put together in `spice/pll.sp`. What is not built yet, and every figure not
met yet, stands in `signoff/pending`.

```
 ref 125 MHz ─►┌─────┐ up/dn ┌───────┐ icp ┌──────────┐ vctrl ┌──────────────────┐ 3.125 GHz ┌─────────┐
               │ PFD ├──────►│ pump  ├────►│ filter   ├──────►│ VCO: npn pair,   ├─────┬────►│ CML buf ├─► serializer
        ┌─────►│     │       │ bleed │     │ 3rd order│       │ varactors, 5-bit │     │     └─────────┘
        │ fdiv └─────┘       │ force │     └────▲─────┘       │ MIM bank, coil   │     │
        │                    └──▲────┘          │ force       └────────▲─────────┘     │
        │   ┌───────────────────┴───────────────┴────┐          band[4:0]│              ▼
        │   │ logic, sg13g2_stdcell:                 ├───────────────────┘  ┌──────────────────────────┐
        │   │ MASH 2-1-1 (built), sequencer, band    │  M[5:0]              │ divider 16..63: CML 2/3  │
        │   │ search, pump cal., lock det., regs     ├─────────────────────►│ x2, level shifter, TSPC  │
        │   └───────▲──────────────────▲─────────────┘                      │ 2/3 x3; count prescaler  │
        │           │ clk_div          │ count                              └──────┬───────────┬───────┘
        └───────────┴──────────────────┴───────────── fdiv (cell 1 mod out) ◄──────┘  fvco/4 ─┘
 bias: beta multiplier with start-up, and a Vbe + dVbe reference over rppd ─► tails, pump
```

## Results

Figures of the first cut. Each names the run that made it; "CI" is the `signoff run` of
`make test` on 2026-12-20 (`.ci/run` on a clean clone with an empty HOME, started 11:28 UTC). A row not met, or not run, stands in
`signoff/pending` with its reason.

| row (specification) | limit | figure | run |
|---|---|---|---|
| MASH RTL against the NumPy reference (mash_bit_exact) | 0 mismatches | 0 of 1,179,644 outputs | logic bench, CI |
| outputs compared (mash_compared) | >= 1,048,576 | 1,179,644 | logic bench, CI |
| noise-shaping slope, word 3172232 (mash_slope) | 77 to 83 dB/decade | 80.27 | logic bench, CI |
| output mean against the word (mash_mean) | <= 8 | 0.875 | logic bench, CI |
| divider counts 17 to 33 at 3.5 GHz (divider_moduli) | 0 failed | 0 at each of the nine points | divider bench, CI, every corner, -40 and 125 C |
| moduli checked (divider_coverage) | >= 17 | 17 | divider bench, CI |
| divider npn Vce / reverse Veb (npn_vce_divider, npn_veb_divider) | 1.4 V / 1.0 V | at most 1.335 V (slow, -40 C) / at most 0.0003 V | divider bench, CI |
| reference spur (ref_spur) | <= -45 dBc | -57.8 dBc worst (fast), -63.0 best | pump bench, CI, tt, slow, fast |
| reference spur, 20 mismatch samples (ref_spur_mismatch) | <= -45 dBc | -57.8 dBc worst (fast), -63.0 best_MM | pump bench, CI, tt |
| buffer swing (buffer_swing) | >= 0.5 Vppd | 0.80 to 0.94 Vppd | buffer bench, CI |
| buffer duty error (buffer_duty) | <= 2 % | at most 0.0014 % (no mismatch in this bench) | buffer bench, CI |
| power-up and disable npn Vce / reverse Veb (project rows npn_vce_powerup, npn_veb_powerup) | 1.4 V / 1.0 V | at most 1.24 V (fast) / at most 0.30 V (slow) | powerup bench, `signoff sim ... powerup --corner tt,slow,fast`, 2026-12-20 |
| range low / high (range_low, range_high) | <= 3.0625 / >= 3.1875 GHz | 2.830 / 3.552 GHz at tt 27 C; end bands only elsewhere, worst fast -40 C 2.969 / 3.702 GHz | oscillator bench's own sweep code outside signoff, 2026-12-20 (not in CI: pending) |
| band overlap (band_overlap) | >= 0.3334 | 0.605 at tt 27 C (all pairs); 0.54 worst of pairs 0-1 and 30-31 elsewhere | same (pending) |
| oscillator npn Vce / reverse Veb (npn_vce_vco, npn_veb_vco) | 1.4 V / 1.0 V | 1.18 V / 0 V at tt 27 C; at most 1.21 V elsewhere | same (pending) |
| whole loop: frequency error (lock_tt, lock), power, npn | 1 ppm, 90 mW | not run to the end: several hours a corner (doc/notes/loop-simulation-cost.md) | pending |
| bandwidth, phase margin, lock time, jitter, model agreement | - | the model is not built yet | pending |
| flow setup, hold, DRC | - | the flow is not built yet | pending |

Block figures beside the rows (same runs): the pump's Icp x R2 a code step holds within +-2 % over
the three corners at -40, 27 and 125 C, and Iup and Idn stay within 10 % over vctrl 0.35 to
0.85 V everywhere (runs of the pump bench by signoff sim at tt, slow and fast, 2026-12-20); the oscillator's local
Kvco is 105.7 MHz/V, within 5.6 % of its secant, 32 bands with a span of 2.48 steps at tt; the
divider's mod path into cell 2 is 59 to 110 ps against its 0.3 ns budget and fdiv's high time
1.3 to 2.6 ns; the oscillator draws 13.4 mW, the buffer 19 to 22 mW, the two CML cells 17.2 mW
and the level shifter 2.9 mW at tt (block benches, 2026-12-20). The oscillator has no amplitude
loop yet (doc/notes/vco-amplitude.md).

## Set-up

Two commands do all the set-up, from the repository's root:

- `make` runs the main job: the whole transistor loop at the typical corner, started near
  lock, printing its frequency error, power and npn figures
  (`signoff sim signoff/epicycle.toml loop --corner tt`).
- `make test` passes the tests: the unit tests of the NumPy reference, the d_cosim recipe and
  the benches' measurements (`pytest`), then the project's sign-off run
  (`signoff run signoff/epicycle.toml`). `.ci/run` installs what the project uses and calls it.

Tools the project needs, all on this kind of machine: `signoff` (the project's sign-off
command), ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Verilator, Python 3 with NumPy and
pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which CI prints.

The locked limits are an equal copy of the specification's file:
`rsync -rl --exclude pending ../shared/lock/ .` refreshes it, and `signoff lock` compares.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one leaf block a file (coil, vco, cml23, lvlshift, tspc23, prescaler, pfd, cp, lpf, bias, buf), the reason for each size beside its device; `divider.sp` and `pll.sp` only instantiate |
| `rtl/` | `mash211.sv` (pipelined MASH 2-1-1), `modulus.sv` (the one M[5:0] encoder) |
| `model/` | `mash.py`, the NumPy reference of both, bit-true |
| `benches/` | the command benches of `signoff/epicycle.toml` (vco, divider, pump, buffer, powerup, logic, loop), shared run and measurement code, the d_cosim tops in `cosim/`, the behavioural models used only by benches in `behavioural/` |
| `tests/` | unit tests; `faults/` holds the planted faults (deliberate test bugs, applied to a copy) |
| `signoff/` | the configuration, the locked limits' copy and the pending list |
| `doc/` | `review.md` (each review finding and its test), `notes/` (one note a design failure, cause and fix) |

## CI

`.ci/run` installs what it uses (apt's make, patch and rsync where missing; the Python packages
of `requirements.txt`), checks that signoff, ngspice, Icarus Verilog, Verilator and the kit are
there, and calls `make test`. Its run time on this machine's 8 cores: the local run of
2026-12-20 started at 11:28 UTC on a clean clone with an empty HOME and took 2227 s (37
minutes), ending SIGNOFF OPEN with exit 0 (the divider bench, about 17 minutes a point at nine
points, is most of it).
An earlier run that also held the divider's two planted faults (each reruns the divider bench
at nine points) was on its way past 110 minutes and was stopped; those faults are listed in
`signoff/pending` until the bench is shorter. The oscillator bench (about an hour a point) and
the whole loop (hours a corner) are not in CI: `make vco` and `make` run them.
