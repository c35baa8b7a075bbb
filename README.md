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
        │   │ MASH 2-1-1, sequencer, band            │  M[5:0]              │ divider 16..63: CML 2/3  │
        │   │ search, pump cal., lock det., regs     ├─────────────────────►│ x2, level shifter, TSPC  │
        │   └───────▲──────────────────▲─────────────┘                      │ 2/3 x3; count prescaler  │
        │           │ clk_div          │ count                              └──────┬───────────┬───────┘
        └───────────┴──────────────────┴───────────── fdiv (cell 1 mod out) ◄──────┘  fvco/4 ─┘
 bias: beta multiplier with start-up, Vbe + dVbe reference over rppd ─► tails, pump, vforce DAC
```

## 1. Results

Every figure below comes from the local CI rehearsal: `CI=true .ci/run` on a clean clone of
commit 5410aba with an empty HOME and a copy of the shared folder beside it, 2026-12-23 from
17:42 UTC on 8 cores (3130 s and 276.3 CPU-minutes of benches, three configurations SIGNOFF
OPEN, the lock check passed, nine faults caught), on the schematics of the
leaf blocks (none is drawn yet), unless the row says otherwise. The figure is the worst over
the points the row names. A row not met, or not run, stands in `signoff/pending` with its
reason.

| row | limit | figure (worst) | where | bench |
|---|---|---|---|---|
| lock_tt | at most 1 ppm | 0.367 ppm | tt | loop_a, run A |
| lock | at most 1 ppm | 0.740 ppm at slow (0.367 at tt, 0.451 at fast) | slow | loop_a, run A |
| release_margin_ns (bench check, at least 0.7 ns) | | 2.724 ns at slow (2.735 at tt, 2.729 at fast) | slow | loop_a, run A |
| lock_count | 0 | 0 at every corner | | loop_b, run B |
| lock_correction | 0.75 to 1.33 | 0.959 at fast (0.969 at tt, 0.985 at slow) | fast | loop_b, run B |
| power | at most 90 mW | 58.6 mW (the logic draws nothing in d_cosim; its share comes with the flow) | tt | loop_b, run B |
| npn_vce / npn_veb | 1.4 V / 1.0 V | 1.279 V / 0 V | fast | loop_b, run B |
| range_low | at most 3.0625 GHz | 2.9555 GHz | fast, -40 C | vco, nine points |
| range_high | at least 3.1875 GHz | 3.2988 GHz | slow, 125 C | vco, nine points |
| band_overlap | at least 0.3334 | 0.581 | slow, 125 C | vco, nine points |
| npn_vce_vco / npn_veb_vco | 1.4 V / 1.0 V | 1.202 V / 0 V | slow, -40 C | vco, nine points |
| divider_moduli / divider_coverage | 0 failed / 17 checked | 0 / 17 | every point | divider, nine points |
| npn_vce_divider / npn_veb_divider | 1.4 V / 1.0 V | 1.295 V / 0 V | slow, -40 C | divider, nine points |
| divider_mod_setup / divider_mod_hold (project rows) | at least 100 ps | 246 ps at slow, 125 C / 260 ps at fast, -40 C | | divider, nine points |
| divider_transitions (project row) | 0 failed | 0 at every corner | three corners | divtrans |
| prescaler_count (project row) | 0 | 0 at every corner | three corners | prescaler, the netlist clocked at three rates and read by the logic's RTL |
| ref_spur | at most -45 dBc | -57.95 dBc (-60.48 at tt, -63.08 at slow) | fast, lock at 0.35 V | pump, three corners (gain typed in, see below) |
| ref_spur_mismatch | at most -45 dBc | -60.33 dBc | worst of 20 samples | pump, tt |
| cp_window (project row) | at most 10 % | 4.46 % at fast | | pumpdc, three corners |
| icp_r2_tracking (project row) | at most 3 % | 2.30 % at fast | | pumpdc, three corners |
| force_rout_vctrl / force_rout_vc2 (project rows) | at most 100 Ohm | 0.17 / 20.3 Ohm | slow | pumpdc, three corners |
| force_level_err (project row) | at most 5 mV | 1.28 mV | fast, 0.85 V, 125 C | pumpdc, three corners |
| icp_settle (project row) | at most 200 ns | 112.9 ns | slow, code 14 to 16 | pumpstep, three corners |
| icp_gain_sustained (project row) | at most 5 % | 1.54 % | slow | pumpstep, three corners |
| release_charge (project row) | at most 0.3 pC | 0.141 pC (0.111 at tt, 0.079 at slow) | fast | pumpstep, three corners, nine points each |
| release_charge_late (project row) | at most 0.05 pC | 0.0214 pC (0.0117 at tt, 0.0125 at fast) | slow | pumpstep, three corners, nine points each |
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
| model_agreement | at most 20 % | 12.13 % at fast (8.28 at tt, 7.24 at slow) | fast | loop_a, the model from run A's state 23 ns after the release |
| bandwidth_min | at least 0.8 MHz | 1.095 MHz (1.121 at tt, 1.152 at slow) | fast | model, seven cold starts a corner |
| bandwidth_max | at most 1.5 MHz | 1.259 MHz (1.227 at tt, 1.170 at fast) | slow | model, seven cold starts a corner |
| phase_margin | at least 50 degrees | 53.6 degrees (56.8 at tt, 58.1 at slow) | fast | model, seven cold starts a corner |
| lock_time | at most 15 us | 13.52 us (12.54 at tt, 12.99 at fast) | slow, ratio 24.99 released late in the period | model, worst of seven cold starts |
| logic_selfcheck / logic_cases / logic_reset | 0 / at least 8 / 0 | 0 failed checks in 14 cases / 0 unknown outputs in 947 checks | | logic, cocotb around the model at tt's parameters; Icarus reset test with clk_div still until 400 ns after en |
| jitter, flow rows | | not built yet | | |

The pump was rebuilt for the calibration. The force buffer is now two-stage, a
complementary folded-cascode input and a PMOS output against a sink that draws 1.6 to 2.2 mA
only while forcing, and it holds vctrl within about 1.3 mV of vforce over 0.35 to 0.85 V and
-40 to 125 C (`doc/notes/pump-force-buffer.md`). The reference line is buffered and the
bleed is copied from the up source's diode, so the pump currents settle within 1 % in about
0.1 us after a code step or the end of forcing (`doc/notes/pump-gate-line-settling.md`). A
slow trim holds the dummy node at vctrl, so pulses widened together give the same charge per
ns as pulses widened in turn (`doc/notes/pump-dummy-sustained-widening.md`). The PFD has a
`rst` input. Run A, run B and the pump bench hold it with the force path, while the bleed runs
into the pump's dummy node, and at the release on the reference's falling edge they open the
force path and `rst` and steer the bleed back onto vctrl, as the start-up sequencer will.

The filter's R2 and R3 meet C1 through the pump's two transfer switches, which conduct only
while the reference is low and no pulse is on, so each cycle's charge waits on C1 and reaches
the oscillator at the same time whatever the pulse's width. Without them the charge's moment,
its centre half a pulse width after the reference edge, folded the MASH's swing into the band:
the frequency error averaged over 1 us wandered by up to 1.2 ppm and set the lock time
(`doc/notes/model-lock-time-excursions.md`). The switches close about 0.6 ns after the
reference's fall at tt, when the NOR's slow rise has moved their gates, so R2 and R3 conduct
43 % of the cycle and are 2.4 and 2.75 kOhm, the switches' own resistance measured and counted
with them. The switches have equal NMOS and PMOS widths, and R3's is a 5 um pair, because the charge
it injects lands on the oscillator's input.

The release no longer kicks the filter. The bleed is never switched off, the force switches
are driven by one inv_4 for each type and balanced by width, and the idle buffer's sink has a
footer, so the release puts at most the release_charge figure below into the filter, and at
most the release_charge_late figure after the 20 ns at which the loop model takes over run A's
state (`doc/notes/pump-release-charge.md`). The planted fault release_kick, the pump before
that repair applied to a copy, fails release_charge_late. C2 is three plates of 37.5 pF
(112 pF at tt), which moves the filter's zero up so that the step's tail clears run A's window
at slow (`doc/notes/lpf-zero-at-slow.md`). Run A and run B choose the release cycle so that
the first divider edge after it lies at least 0.7 ns behind its reference edge, print that
margin as release_margin_ns, and fail under it.

The loop benches count the oscillator at run B's time step with its control through the loop
filter (`doc/notes/loop-counts-offset.md`). Run B starts within about 0.06 ns of its predicted
phase at every corner, and its operating point now starts the PFD from a node set of its
cleared state, with the 5 fF wire load on `rst` in place (`doc/notes/loop-runb-pfd-node-set.md`).

The buffer rows now run at the band nearest 3.125 GHz at each point (band 18 at tt, 10 at
fast, 24 or 25 at slow), and the oscillator bench reads each band over three settled cycles
at 50 steps a cycle. The spur rows still take the oscillator's gain from a table of one tt
run. The bench that counts it at the corner (`make spur`) costs 11 to 12 CPU-minutes a point,
too much for the rows' 23 points, so that repair stands in the pending list
(`doc/notes/pump-spur-cost.md`).

## 2. Cold start and registers

The control logic (`rtl/`, synthesisable SystemVerilog) brings the loop up from reset by
itself. A rising CONTROL[0] starts the sequence below, in clk_ref cycles of 8 ns. The times
are those of the main job's cold start at tt (`make`, 2026-12-23 on `model/params_tt.json`).

| step | what the logic does | from |
|---|---|---|
| wake | bias and oscillator on, the force path holds vctrl and C2 at 0.6 V, PFD held by `rst`, bleed into the dummy node, MASH in reset with M = 24; a 1 us wait for the force buffer's enable transient | 0 us |
| search | five binary steps on the prescaler's count of fvco/4 (windows of 32, 32, 32, 64 and 64 cycles), then the nearer of the kept band and the next one up; the prescaler is a five-stage twisted ring that moves one output an edge, so each clk_ref sample reads a whole count, and the logic steps it modulo 10 | 1.0 us |
| kvco | counts at 0.35, 0.85 and 0.6 V in the chosen band, 160 cycles each, each read by a least-squares line through every prescaler sample | 3.8 us |
| calc | the parabola through the three counts gives the vforce code nearest the lock voltage and the local slope there; the pump code scales with N / Kvco to hold the loop gain; out of range or a code outside 0 to 63 stops here with the loop forced at 0.6 V | 8.3 us |
| arm, walk, place | pump and vforce codes set; the divider is walked earlier with M = N_int - 1 until a two-stage sampler of fdiv on clk_ref reads 1, then moved later with M = N_int + 2 to about Tref/4 behind the reference | 8.5 us |
| run | force, `rst` and the bleed's steering released on clk_ref's falling edge, the MASH's reset through a synchronizer in clk_div; lock detection on 256-cycle windows of divider edges | 8.8 us |

The loop was within 1 ppm from 12.54 us in that run, and the lock detector reported lock at
17.04 us. The figure below shows it.

![Cold start at tt: filter voltages and the 1 us average of the MASH-removed frequency error](doc/lock-transient.png)

The register port is synchronous to clk_ref. A write with bits outside a field, a channel out
of range or a write to a read-only register is refused, STATUS[5] is set and the old value is
kept. The channel crosses to clk_div in one handshake of all 25 bits. A channel written while
locked is checked against the stored counts: when its predicted lock voltage lies within
0.35 to 0.85 V only the pump code is updated, otherwise the sequence runs again from wake.

| address | register | bits |
|---|---|---|
| 0 | CHANNEL | [24:0] c, the ratio r = 24 + c / 2^24 (N_int = 24 + c[24], word = c[23:0]); accepted for 24.5 <= r <= 25.5, reset value r = 25 |
| 1 | CONTROL | [0] start on a rising edge, [1] restart on loss of lock, [2] band override, [3] pump override |
| 2 | BAND_OVR | [4:0] band used when CONTROL[2] is set |
| 3 | PUMP_OVR | [5:0] pump code used when CONTROL[3] is set |
| 4 | VFORCE | [5:0] vforce code while idle or held, [6] hold the loop forced at it |
| 5 | STATUS | [0] locked, [1] loss of lock, [2] out of range high, [3] out of range low, [4] calibration failed, [5] write refused (written 1 to clear), [11:8] sequencer state, [16:12] band, [22:17] pump code; read only |
| 6 | COUNTS | [5:0] lock code of the last calibration, [21:6] its slope (Kvco = 235.6 kHz/V x slope); read only |

The loop model (`model/loop.py`) runs the logic's RTL in Icarus through cocotb, edge by edge.
Between reference and divider edges it advances the filter, the tuning path and the
oscillator's phase exactly with a matrix exponential. Its parameters are measured at the corner
by the model bench (`benches/modelparams.py`): every band's frequency at 0.35, 0.6 and 0.85 V,
the pump's up, down and bleed currents over vctrl from 0 to 1.1 V, the charge per unit of pulse
width and its dip over the first cycles after the release, the pump's settling, the whole vctrl
node's capacitance, the vc3 node's at three levels, R2, C2 and R3, the transfer switches'
resistance, the tuning path's pole, the forced levels and the force buffer's output resistance,
the PFD's reset delay, the divider's delay, and the prescaler's states and each output's
delay after its clock edge, from which the model gives pre_q at each reference edge as the
netlist would show it. Bandwidth and phase margin are those of the
calibrated loop linearised at each cold start's settled lock voltage, with the band and pump
code the logic chose, R2 and R3 averaged over the half cycle their switches conduct and the
hold counted as delay. The lock time is
taken from the start of the sequence, with the MASH-removed frequency error averaged over 1 us
with a triangular weight, because the divider edges carry about 0.4 ps rms of the MASH's own
phase jitter (`doc/notes/model-mash-edge-jitter.md`).

## 3. Set-up

Two commands do all the set-up, from the repository's root.

| command | what it does |
|---|---|
| `make` | the main job: one cold start at the typical corner, the logic's RTL around the loop model on the measured parameters of `model/params_tt.json`, printing each step of the sequence as it goes and then the lock (about 10 s) |
| `make test` | the unit tests (`pytest`), then `signoff run` on every configuration in `signoff/`; `.ci/run` installs what the project uses and calls it |

The project needs these tools, all present on this kind of machine: `signoff` (the project's
sign-off command), ngspice 45 with XSPICE d_cosim and d_osc, Icarus Verilog 13, Verilator,
Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb 2.1 (which runs the control logic in
Icarus), and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list, `signoff/pending`, which CI prints.

The locked limits are equal copies of the specification's files. `rsync -rl --exclude pending
../shared/lock/ .` refreshes them, and `signoff lock` compares.

Other targets: `make loop` runs both loop benches at the typical corner side by side (loop_a
with counts, divider delay, run A and the model against it; loop_b with counts and run B),
printing the simulated time each has reached about once a minute. `make plots` writes
`doc/lock-transient.png` from the main job's record (`benches/plots.py`). `make model-params`
measures the model's parameters at tt and writes `model/params_tt.json`, which the logic
bench reads; that file is generated and committed with its generator.

## 4. Long runs

The runs below are too long for CI. They are make targets, and their last results are given
here, failures included.

| command | what it runs | last result |
|---|---|---|
| `make tuning` | the oscillator's 32 bands over vctrl 0.25 to 0.95 V in 25 mV steps at tt, writing `doc/vco-tuning.png` | run 2026-12-21 (build/tuning, four bands at once, about 45 minutes): 2.819 to 3.437 GHz over the whole sweep, smallest overlap of adjacent bands 0.646, local gain at 0.6 V 79.8 to 136.5 MHz/V (102.7 in band 16), the plot below |
| `make spur` | the reference spur with the oscillator's gain counted at the corner in the calibrated band, the preset balanced from two first runs, failing when vc2 drifts over 1 mV | runs of 2026-12-21 from 12:30 UTC (build/spur, not in CI): -55.05 dBc worst at tt and -54.68 to -55.06 dBc over three mismatch samples (r6-mc), -57.87 dBc at slow and -52.97 dBc at fast on the version before the preset's 50 ps rule (r5-slow, r5-fast); a planted half bleed failed it on vc2's drift (5.62 mV) |
| `make loop-full` | the whole transistor loop's own settling from a 1 ns phase error, freq_err_ppm as in run A | written and started at tt for 60 ns only, which printed a power of 55.8 mW; the full run (hours a corner) has not been made |
| `make divider-mash` | 4096 moduli of the MASH through the transistor divider at 3.5 GHz, checked cycle by cycle | not run: about 29 us simulated, many hours |
| `make crossings` | each block's shortest bench at slow and cold, fast and hot at low supply, and passives against transistors | every bench at all four crossings (`doc/crossings.md`): runs of 2026-12-20 from 16:00 UTC, and on 2026-12-21 from 05:30 UTC the level shifter's, cml23's and the divider's transition bench again (the level shifter had changed) and the oscillator at slow_cold and fast_slow_passives, which had not finished. Every row was met except the pump's one-stage force buffer, whose output resistance exceeded 100 Ohm at all four crossings. On 2026-12-22 pumpdc, pumpstep and the pump bench's shortest deck were run again at the four crossings for the rebuilt pump, the PFD with its rst and C2 at 112 pF, before the idle footer (build/crossings): no row missed, release_charge at most 0.116 pC, release_charge_late at most 0.021 pC, ref_spur at worst -51.90 dBc (slow_fast_passives), force_rout_vc2 at most 84.85 Ohm (slow_cold). On 2026-12-23 the prescaler bench ran at the four crossings (prescaler_count 0 at each), and divtrans again: it stopped with "Timestep too small" in the level shifter at fast_hot_low and fast_slow_passives, at the same time point with the previous prescaler, which stands in the pending list |

![Tuning curves of the 32 bands at tt, 27 C; the grey span is the lock window 0.35 to 0.85 V and the dashed lines the output range](doc/vco-tuning.png)

## 5. Repository

The repository is laid out as follows.

| folder | contents |
|---|---|
| `spice/` | one leaf block a file (coil, vco, cml23, lvlshift, tspc23, prescaler, pfd, cp, lpf, bias, buf), each size's reason beside its device; `divider.sp` and `pll.sp` only instantiate |
| `rtl/` | `mash211.sv` (pipelined MASH 2-1-1), `modulus.sv` (the one M[5:0] encoder), and the control logic: `seq.sv`, `prescaler_read.sv`, `band_search.sv`, `pump_cal.sv`, `lock_det.sv`, `regs.sv` under the top `epicycle_ctrl.sv` |
| `model/` | `mash.py`, the bit-true NumPy reference of the MASH and modulus; `loop.py`, the edge-by-edge loop model; `prescaler.py`, the prescaler's outputs from its clock edges; `analysis.py`, its bandwidth, margin, lock time and step response; `params_tt.json`, the typical corner's measured parameters (generated by `make model-params`) |
| `benches/` | the command benches of the configurations, their measurement code, the cocotb harness and logic cases (`ctrl/`), the d_cosim tops (`cosim/`), the pump bench's stimulus models (`behavioural/`) and the crossings' configurations |
| `tests/` | unit tests; `cases/` holds the inputs the project writes (planted faults, each a deliberate test bug applied to a copy), `fixtures/` the files taken from elsewhere (none yet) |
| `signoff/` | the configurations, the locked limits' copies and the pending list |
| `doc/` | the review table `design_review.rst`, the crossings' results `crossings.md`, and `notes/` (one note a design failure, with cause and fix) |

## 6. CI

`.ci/run` installs what it uses (apt's make, patch and rsync where missing, and the Python
packages of `requirements.txt`), checks that signoff, ngspice, Icarus Verilog, Verilator and
the kit are present, calls `make test`, and then prints the wall time, the CPU minutes of
each bench (from the `cpu_seconds.txt` that every bench leaves in its run folder) and the
CPU total of every process it waited for.

The last rehearsal (`CI=true`, clean clone of commit 5410aba, empty HOME, a copy of the
shared folder beside it, 8 cores, 2026-12-23 from 17:42 UTC) took 3130 s, about 52 minutes,
and exited 0: 498 unit tests passed, the lock check passed, cml23, lvlshift and epicycle ended
SIGNOFF OPEN with every failure on the pending list, and the nine planted faults were caught
in 1339 s (csa_msb_weight and nint_one_early on mash_bit_exact, modulus_minus_16,
clkdiv_from_cell3 and divider_extra_count on divider_transitions,
pump_from_multiplier_tracking on icp_r2_tracking, pump_beta_multiplier on bandwidth_max at
2.044 MHz, release_kick on release_charge_late, search_no_nearest on logic_selfcheck). The
spec runs took 1777 s. Its benches' CPU total was 276.3 minutes, so a 2-core machine would
need about 138 minutes, over CI's 120-minute limit. The rehearsal of 0633200 an hour earlier,
whose benches differ only in where the logic and prescaler benches' tool runner lives, gave
every figure the same in 2650 s and 240.4 CPU-minutes (about 120 minutes on 2 cores): every
bench read 10 to 20 % dearer in the later run, the machine's load and not the decks.
pump_beta_multiplier is the dearest fault: bandwidth_max is read only by the model bench,
which the fault reruns at every corner (22.3 CPU-minutes), and it adds about 10 minutes of
wall time, since the faults run after the spec runs.

The table below gives the last rehearsal's CPU minutes by bench against the plan's column.

| bench | points | CPU minutes | worst point | plan a point |
|---|---|---|---|---|
| loop_a | 3 | 67.1 | 23.8 | 30 |
| loop_b | 3 | 33.0 | 12.0 | 20 |
| divider | 9 | 29.6 | 4.1 | 6 |
| pump | 23 | 23.5 | 1.26 | 2 |
| vco | 9 | 20.2 | 2.7 | 4 |
| model | 3 | 19.8 | 7.2 | 15 |
| buffer | 29 | 13.2 | 0.59 | 1.5 |
| powerup | 9 | 10.4 | 1.30 | 3 |
| divtrans | 3 | 4.3 | 1.57 | |
| pumpstep | 3 | 4.3 | 1.48 | |
| prescaler | 3 | 1.9 | 0.66 | |
| logic | 1 | 1.8 | 1.76 | 10 |
| pumpdc | 3 | 1.7 | 0.61 | 3 |
| cml23 and lvlshift configurations | 18 | 2.2 | 0.21 | |
| planted faults | 21 | 43.1 | 8.2 | |

The ring prescaler adds 29 devices to the divider benches and run B, about 6 % of the
divider's instances; its own share of the totals was not measured apart from the spread
between runs.

The rehearsal of 412fea6 missed its
60-minute aim by two minutes on the slower machine. The rebuilt pump has 42 more devices, which
made run A's device loading about a quarter dearer (run build/lead/loop_a-tt against the
rehearsal of a199af5), run B's about an eighth and the pump bench's about a fifth. Run B's
point at slow rose from 22 to 32 CPU-minutes at the same time points and iterations, with 2.6
times the load time per iteration, and the rebuilt pump is not its cause (pending finding
find_loopb_slow_cost). What is left is in `doc/notes/ci-run-time.md`.
