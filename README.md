# Epicycle-Tx

Epicycle-Tx is a fractional-N transmit clock PLL for a 6.25 Gb/s serializer in IHP SG13G2. It
makes the 3.125 GHz half-rate clock from a 125 MHz reference, covers 3.0625 to 3.1875 GHz and
trims the rate in steps of 125 MHz / 2^24 = 7.45 Hz with a pipelined fourth-order MASH 2-1-1.
It runs from 3.3 V (oscillator, CML divider cells, buffer) and 1.2 V (CMOS, pump, logic), each
+-5 %, over -40 to 125 C. The analog blocks are transistor-level ngspice subcircuits on the
kit, and the modulator is synthesisable SystemVerilog checked bit for bit against a NumPy
reference.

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
 bias: beta multiplier with start-up, Vbe + dVbe reference over rppd ─► tails, pump, vforce DAC
```

## 1. Results

Every figure below comes from the local CI rehearsal: `.ci/run` on a clean clone with an
empty HOME, 2026-12-21 from 04:08 UTC (commit bafebba), on the schematics of the leaf blocks
(none is drawn yet), unless the row says otherwise. The figure is the worst over the points
the row names. A row not met, or not run, stands in `signoff/pending` with its reason.

| row | limit | figure (worst) | where | bench |
|---|---|---|---|---|
| range_low | at most 3.0625 GHz | 2.9573 GHz | fast, -40 C | vco, nine points |
| range_high | at least 3.1875 GHz | 3.3015 GHz | slow, 125 C | vco, nine points |
| band_overlap | at least 0.3334 | 0.587 | slow, 125 C | vco, nine points |
| npn_vce_vco / npn_veb_vco | 1.4 V / 1.0 V | 1.202 V / 0 V | slow, -40 C | vco, nine points |
| divider_moduli / divider_coverage | 0 failed / 17 checked | 0 / 17 | every point | divider, nine points |
| npn_vce_divider / npn_veb_divider | 1.4 V / 1.0 V | 1.295 V / 0 V | slow, -40 C | divider, nine points |
| divider_mod_setup / divider_mod_hold (project rows) | at least 100 ps | 246 ps at slow, 125 C / 260 ps at fast, -40 C | | divider, nine points |
| divider_transitions (project row) | 0 failed | 0 at every corner | three corners | divtrans |
| ref_spur | at most -45 dBc | -53.63 dBc | fast, lock at 0.85 V | pump, three corners |
| ref_spur_mismatch | at most -45 dBc | -55.70 dBc | worst of 20 samples | pump, tt |
| cp_window (project row) | at most 10 % | 5.88 % at fast | | pumpdc, three corners |
| icp_r2_tracking (project row) | at most 3 % | 2.07 % at fast | | pumpdc, three corners |
| force_rout_vctrl / force_rout_vc2 (project rows) | at most 100 Ohm | 131.6 / 144.4 Ohm, not met | slow | pumpdc, three corners |
| buffer_swing | at least 0.5 Vppd | 0.799 Vppd | slow, 125 C | buffer, nine points |
| buffer_duty | at most 2 % | 0.0016 % at fast, -40 C | | buffer, nine points |
| buffer_duty_mismatch | at most 2 % | 0.689 % | worst of 20 samples | buffer, tt |
| npn_vce_powerup / npn_veb_powerup | 1.4 V / 1.0 V | 1.226 V / 0.079 V | fast -40 C / fast 27 C | powerup, nine points |
| lock_tt | at most 1 ppm | 0.439 ppm | tt | loop, run A |
| lock | at most 1 ppm | 0.439 ppm at tt (0.301 at slow, 0.235 at fast) | tt | loop, run A |
| lock_count | 0 | 0 at every corner | | loop, run B |
| lock_correction | 0.75 to 1.33 | 0.767 at tt (0.788 at slow, 0.898 at fast) | tt | loop, run B |
| power | at most 90 mW | 58.5 mW (the logic draws nothing in d_cosim; its share comes with the flow) | tt | loop, run B |
| npn_vce / npn_veb | 1.4 V / 1.0 V | 1.277 V / 0 V | fast | loop, run B |
| mash_bit_exact / mash_compared | 0 / at least 1,048,576 | 0 mismatches of 1,179,644 | | logic |
| mash_slope | 77 to 83 dB/decade | 80.27 dB/decade | word 3172232 | logic |
| mash_mean | at most 8 | 0.875 | word 3172232 | logic |
| cml23_count (cml23 configuration) | 0 | 0 on the schematic, not drawn yet | every point | cml23, nine points |
| lvlshift_mod_delay (lvlshift configuration) | at most 300 ps | 74 to 134 ps on the schematic, not drawn yet | slow, 125 C | lvlshift, nine points |
| bandwidth, phase margin, lock time, jitter, model agreement | | the loop model is not built yet | | |
| logic_selfcheck, logic_cases, logic_reset, flow rows | | the control logic and its flow are not built yet | | |

Other figures of the same run: the oscillator draws 13.2 to 15.8 mW and its band-16 secant
gain is 88 to 110 MHz/V, the buffer draws 17.0 to 24.6 mW, the divider draws 19.9 to 26.4 mW,
its mod path into cell 2 takes 74 to 136 ps against its 300 ps budget and fdiv's high time is
1.55 to 2.99 ns. The oscillator has no amplitude loop yet (`doc/notes/vco-amplitude.md`).

Two repairs of this work stand behind the loop rows. Cell 3 of the divider now counts on cell
2's output retimed by a CML latch on cell 2's clock, so its mod pulse lands in the middle of
cell 2's read window at every corner, where it had been 20 ps from its edge at fast and was
lost in the loop (`doc/notes/divider-mod-window.md`). Run A runs at reltol 3e-4, since at the
simulator's default of 1e-3 its settled phase wandered by 2 to 10 ps and one reading of the
frequency error lay anywhere within about 1.5 ppm (`doc/notes/loop-run-a-slow-wander.md`).

## 2. Set-up

Two commands do all the set-up, from the repository's root.

| command | what it does |
|---|---|
| `make` | the main job: the loop bench at the typical corner (corner measurements, run A, run B), printing the frequency error, the cycle counts, the correction ratio, the power and the npn figures |
| `make test` | the unit tests (`pytest`), then `signoff run` on every configuration in `signoff/`; `.ci/run` installs what the project uses and calls it |

The project needs these tools, all present on this kind of machine: `signoff` (the project's
sign-off command), ngspice 45 with XSPICE d_cosim and d_osc, Icarus Verilog 13, Verilator,
Python 3 with NumPy, matplotlib and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on the pending list, `signoff/pending`, which CI prints.

The locked limits are equal copies of the specification's files. `rsync -rl --exclude pending
../shared/lock/ .` refreshes them, and `signoff lock` compares.

## 3. Long runs

The runs below are too long for CI. They are make targets, and their last results are given
here, failures included.

| command | what it runs | last result |
|---|---|---|
| `make tuning` | the oscillator's 32 bands over vctrl 0.25 to 0.95 V in 25 mV steps at tt, writing `doc/vco-tuning.png` | run 2026-12-21 (build/tuning, four bands at once, about 45 minutes): 2.819 to 3.437 GHz over the whole sweep, smallest overlap of adjacent bands 0.646, local gain at 0.6 V 79.8 to 136.5 MHz/V (102.7 in band 16), the plot below |
| `make loop-full` | the whole transistor loop's own settling from a 1 ns phase error, freq_err_ppm as in run A | written and started at tt for 60 ns only, which printed a power of 55.8 mW; the full run (hours a corner) has not been made |
| `make divider-mash` | 4096 moduli of the MASH through the transistor divider at 3.5 GHz, checked cycle by cycle | not run: about 29 us simulated, many hours |
| `make crossings` | each block's shortest bench at slow and cold, fast and hot at low supply, and passives against transistors | every bench at all four crossings (`doc/crossings.md`): runs of 2026-12-20 from 16:00 UTC, and on 2026-12-21 from 05:30 UTC the level shifter's, cml23's and the divider's transition bench again (the level shifter had changed) and the oscillator at slow_cold and fast_slow_passives, which had not finished. Every row was met except the pump's force buffer, whose output resistance exceeds 100 Ohm at all four crossings (rows force_rout_vctrl and force_rout_vc2, on the pending list) |

![Tuning curves of the 32 bands at tt, 27 C; the grey span is the lock window 0.35 to 0.85 V and the dashed lines the output range](doc/vco-tuning.png)

## 4. Repository

The repository is laid out as follows.

| folder | contents |
|---|---|
| `spice/` | one leaf block a file (coil, vco, cml23, lvlshift, tspc23, prescaler, pfd, cp, lpf, bias, buf), each size's reason beside its device; `divider.sp` and `pll.sp` only instantiate |
| `rtl/` | `mash211.sv` (pipelined MASH 2-1-1) and `modulus.sv` (the one M[5:0] encoder) |
| `model/` | `mash.py`, the bit-true NumPy reference of both |
| `benches/` | the command benches of the configurations, their measurement code, the d_cosim tops (`cosim/`), the pump bench's stimulus models (`behavioural/`) and the crossings' configurations |
| `tests/` | unit tests; `cases/` holds the inputs the project writes (planted faults, each a deliberate test bug applied to a copy), `fixtures/` the files taken from elsewhere (none yet) |
| `signoff/` | the configurations, the locked limits' copies and the pending list |
| `doc/` | the review table `design_review.rst`, the crossings' results `crossings.md`, and `notes/` (one note a design failure, with cause and fix) |

## 5. CI

`.ci/run` installs what it uses (apt's make, patch and rsync where missing, and the Python
packages of `requirements.txt`), checks that signoff, ngspice, Icarus Verilog, Verilator and
the kit are present, and calls `make test`.

The last local rehearsal (clean clone of commit bafebba, empty HOME, 8 cores, 2026-12-21 from
04:08 UTC) ran `make test` in 4494 s, about 75 minutes: 10 s of unit tests (208 passed), 3927 s
of spec runs and 556 s of planted faults. cml23, lvlshift and epicycle ended SIGNOFF OPEN,
every failure being on the pending list, and the five planted faults were caught
(csa_msb_weight and nint_one_early on mash_bit_exact, modulus_minus_16 and clkdiv_from_cell3
on divider_transitions, pump_from_multiplier_tracking on icp_r2_tracking).

The run is over its 60-minute aim. The sign-off runs the benches in the order of the
specification's rows, so the loop bench's three corners start only after the oscillator,
divider and pump points, 17 minutes in. The loop bench then takes 43 to 48 minutes a corner
against the plan's 35: oscillator counts and divider delay about 3, run A about 25 to 28 at
reltol 3e-4, run B about 14 to 17, and run B starts from run A's end state, so the two cannot
run side by side. The planted faults follow the spec runs. The oscillator bench costs about 6
CPU-minutes a point (plan 4) and the divider bench 4 to 6 (plan 6).
