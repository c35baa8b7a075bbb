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

RESULTS_TABLE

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
| `docs/` | `review.md` (each review finding and its test), `notes/` (one note a design failure, cause and fix) |

## CI

CI_TIME
