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

Every figure below comes from the local CI rehearsal: `.ci/run` on a clean clone of commit
a199af5 with an empty HOME, 2026-12-21 from 19:07 UTC on 8 cores, on the schematics of the
leaf blocks (none is drawn yet), unless the row says otherwise. The figure is the worst over
the points the row names. A row not met, or not run, stands in `signoff/pending` with its
reason.

| row | limit | figure (worst) | where | bench |
|---|---|---|---|---|
| lock_tt | at most 1 ppm | 0.158 ppm | tt | loop_a, run A |
| lock | at most 1 ppm | 0.545 ppm at slow (0.158 at tt, 0.089 at fast) | slow | loop_a, run A |
| lock_count | 0 | 0 at every corner | | loop_b, run B |
| lock_correction | 0.75 to 1.33 | 0.973 at fast (0.976 at tt, 0.975 at slow) | fast | loop_b, run B |
| power | at most 90 mW | 58.5 mW (the logic draws nothing in d_cosim; its share comes with the flow) | tt | loop_b, run B |
| npn_vce / npn_veb | 1.4 V / 1.0 V | 1.280 V / 0 V | fast | loop_b, run B |
| range_low | at most 3.0625 GHz | 2.9555 GHz | fast, -40 C | vco, nine points |
| range_high | at least 3.1875 GHz | 3.2988 GHz | slow, 125 C | vco, nine points |
| band_overlap | at least 0.3334 | 0.581 | slow, 125 C | vco, nine points |
| npn_vce_vco / npn_veb_vco | 1.4 V / 1.0 V | 1.202 V / 0 V | slow, -40 C | vco, nine points |
| divider_moduli / divider_coverage | 0 failed / 17 checked | 0 / 17 | every point | divider, nine points |
| npn_vce_divider / npn_veb_divider | 1.4 V / 1.0 V | 1.295 V / 0 V | slow, -40 C | divider, nine points |
| divider_mod_setup / divider_mod_hold (project rows) | at least 100 ps | 246 ps at slow, 125 C / 260 ps at fast, -40 C | | divider, nine points |
| divider_transitions (project row) | 0 failed | 0 at every corner | three corners | divtrans |
| ref_spur | at most -45 dBc | -53.56 dBc | fast, lock at 0.85 V | pump, three corners (gain typed in, see below) |
| ref_spur_mismatch | at most -45 dBc | -55.60 dBc | worst of 20 samples | pump, tt |
| cp_window (project row) | at most 10 % | 5.88 % at fast | | pumpdc, three corners |
| icp_r2_tracking (project row) | at most 3 % | 2.07 % at fast | | pumpdc, three corners |
| force_rout_vctrl / force_rout_vc2 (project rows) | at most 100 Ohm | 131.6 / 144.4 Ohm, not met | slow | pumpdc, three corners |
| buffer_swing | at least 0.5 Vppd | 0.810 Vppd | slow, 125 C | buffer, nine points |
| buffer_duty | at most 2 % | 0.0025 % | slow, 125 C | buffer, nine points |
| buffer_duty_mismatch | at most 2 % | 0.679 % | worst of 20 samples | buffer, tt |
| npn_vce_powerup / npn_veb_powerup | 1.4 V / 1.0 V | 1.253 V / 0.079 V | fast -40 C / fast 27 C | powerup, nine points |
| tail_overshoot_powerup (project row) | at most 2 % | 0.011 % | slow, 125 C | powerup, nine points |
| mash_bit_exact / mash_compared | 0 / at least 1,048,576 | 0 mismatches of 1,179,644 | | logic |
| mash_slope | 77 to 83 dB/decade | 80.27 dB/decade | word 3172232 | logic |
| mash_mean | at most 8 | 0.875 | word 3172232 | logic |
| cml23_count (cml23 configuration) | 0 | 0 on the schematic, not drawn yet | every point | cml23, nine points |
| lvlshift_mod_delay (lvlshift configuration) | at most 300 ps | 74 to 134 ps on the schematic, not drawn yet | slow, 125 C | lvlshift, nine points |
| bandwidth, phase margin, lock time, jitter, model agreement | | the loop model is not built yet | | |
| logic_selfcheck, logic_cases, logic_reset, flow rows | | the control logic and its flow are not built yet | | |

Run B now starts from the state that the corner's own counts predict, beside run A, and
takes nothing from it. Its correction ratio counts the charge on the whole vctrl and vc2
nodes (6.1 and 149.6 pF at tt, the pump's 1.1 pF on vctrl included), opens the force path
five reference cycles ahead and fits the charge with a drift term. It read 0.767 to 0.898 in
the landing before, which the missing pump capacitance explains
(`doc/notes/loop-runb-correction-capacitance.md`). The ten cycles span 1.64 ns, the first
lies 42 to 62 ps off its predicted phase, and M[5:0] reaches the divider through the kit
flip-flop's clock-to-output and output resistance at the corner.

Run A now solves with KLU, which moved its figures within the settled phase's own wander
(0.439, 0.301 and 0.235 ppm at tt, slow and fast in the rehearsal before;
`doc/notes/loop-run-a-klu.md`). The spur is read over eight reference periods in place of
twelve, 0.03 to 0.09 dB higher at the three corners (`doc/notes/pump-bench-runtime.md`).

The buffer rows now run at the band nearest 3.125 GHz at each point (band 18 at tt, 10 at
fast, 24 or 25 at slow), and the oscillator bench reads each band over three settled cycles
at 50 steps a cycle. The spur rows still take the oscillator's gain from a table of one tt
run. The bench that counts it at the corner (`make spur`) costs 11 to 12 CPU-minutes a point,
too much for the rows' 23 points, so that repair stands in the pending list
(`doc/notes/pump-spur-cost.md`).

## 2. Set-up

Two commands do all the set-up, from the repository's root.

| command | what it does |
|---|---|
| `make` | the main job: both loop benches at the typical corner side by side, loop_a (counts, divider delay, run A) and loop_b (counts, run B), printing the simulated time each has reached about once a minute, then their figures |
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
| `make spur` | the reference spur with the oscillator's gain counted at the corner in the calibrated band, the preset balanced from two first runs, failing when vc2 drifts over 1 mV | runs of 2026-12-21 from 12:30 UTC (build/spur, not in CI): -55.05 dBc worst at tt and -54.68 to -55.06 dBc over three mismatch samples (r6-mc), -57.87 dBc at slow and -52.97 dBc at fast on the version before the preset's 50 ps rule (r5-slow, r5-fast); a planted half bleed failed it on vc2's drift (5.62 mV) |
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
the kit are present, calls `make test`, and then prints the wall time, the CPU minutes of
each bench (from the `cpu_seconds.txt` that every bench leaves in its run folder) and the
CPU total of every process it waited for.

The last rehearsal (clean clone of commit a199af5, empty HOME, 8 cores, 2026-12-21 from
19:07 UTC) took 3446 s, about 57 minutes, and exited 0: 272 unit tests passed, cml23,
lvlshift and epicycle ended SIGNOFF OPEN with every failure on the pending list, and the six
planted faults were caught in 500 s (csa_msb_weight and nint_one_early on mash_bit_exact,
modulus_minus_16, clkdiv_from_cell3 and divider_extra_count on divider_transitions,
pump_from_multiplier_tracking on icp_r2_tracking). The spec runs ended 49 minutes in. Its
CPU total was 400 minutes (397 user and 3 system), so a 2-core machine would need about
three hours and twenty minutes, over CI's 120-minute limit.

The table below gives that run's CPU minutes by bench against the plan's column, with the
rehearsal before it (65c8335, 79 minutes, 533 CPU-minutes) for comparison.

| bench | points | CPU minutes | worst point | plan a point | CPU minutes before |
|---|---|---|---|---|---|
| loop_a | 3 | 101.9 | 35.1 | 30 | 129.4 |
| loop_b | 3 | 70.3 | 26.9 | 20 | 80.3 |
| divider | 9 | 54.9 | 7.3 | 6 | 67.0 |
| vco | 9 | 44.7 | 6.2 | 4 | 53.6 |
| pump | 23 | 36.0 | 1.8 | 2 | 58.2 |
| buffer | 29 | 24.8 | 1.0 | 1.5 | 49.1 |
| powerup | 9 | 24.6 | 3.0 | 3 | 35.0 |
| divtrans | 3 | 7.3 | 2.7 | | 10.7 |
| pumpdc | 3 | 1.9 | 0.7 | 3 | 1.8 |
| logic | 1 | 0.8 | 0.8 | 10 | 0.6 |
| cml23 and lvlshift configurations | 18 | 4.9 | 0.4 | | 6.9 |
| planted faults | 14 | 26.8 | 3.7 | | 38.9 |

The run met its 60-minute aim with three minutes to spare. Run A's decks now solve with KLU
and its oscillator counts run beside the divider-delay deck, the pump bench reads eight
periods and stops at its window, the buffer keeps the search run of the band it chooses as
its record, the power-up fall run starts 16 ns before the disable, and divtrans steps at a
20th of an input cycle; each change is in its bench's note with its figures before and
after. loop_a, loop_b, the divider and the oscillator benches are still over their columns.
Part of the divider and oscillator benches' excess is the load of eight runs at once (the
oscillator point at tt, -40 C took 261 CPU-seconds with fewer runs beside it, against 336 here and 417 in the rehearsal before). What is
left is in `doc/notes/ci-run-time.md`.
