# Epicycle-Tx review table

Each finding of the design review of the plan (Epicycle-Tx design review, R1 to R18) and each
case of the second review of the plan, with the test or run that covers it, where it lives, and
its state. "Met" means the named run printed a figure within the specification's limit; the
runs and their figures are in the README's table of results. A finding whose part is not built
yet names the part that will build it; its rows stand in `signoff/pending`.

## Findings of the design review

| id | finding (short) | test or run | where | state |
|---|---|---|---|---|
| R1 | bands too wide for their span | vco bench: f_low_ghz, f_high_ghz, overlap_min, span_steps_min over every band, every corner, -40 and 125 C; planted varactor 20 % narrower | `benches/vco.py`, rows range_low, range_high, band_overlap; `tests/faults/narrow_varactor.patch` | met at tt 27 C over every band (overlap 0.605, span 2.48 steps); end bands only at the other points; the bench runs outside CI (about an hour a point), so its rows are pending; the planted narrower varactor does not fail band_overlap (0.465 at slow, bands 30-31): a listed miss, not configured |
| R2 | binary search ends on the bracketing band; fvco/4 only at M[1:0] = 00 | band search with nearest-band step, windows of 64 reference cycles, out-of-range from band 31 at 0.85 V and band 0 at 0.35 V | band_search RTL and the model bench | not built yet (band_search, model); the loop bench does the same arithmetic on transistor counts to start near lock |
| R3 | Icp x R2 of a beta multiplier moves x0.68 to x1.53 | pump bench prints icp_r2_v and the per-step Icp x R2 at every corner and temperature; planted pump fed from the multiplier | `benches/pump.py`, `spice/bias.sp`; `tests/faults/pump_from_multiplier.patch` | bias built with Vbe + dVbe over rppd; the fault's row (bandwidth_max, model) is not built yet, so the fault is listed, not configured |
| R4 | clk_div cycle 5.0 ns, not 8 ns | flow at 5.0 ns; gate-level simulation with M_k x Tvco clock; planted ripple adder | the logic's OpenROAD flow | MASH RTL pipelined for 5.0 ns; the flow is not built yet (row flow_setup pending) |
| R5 | "modulus - 16" divides 32, 33 as 48, 49 | divider bench: every modulus 17 to 33 held, 31 to 32, 31 to 33, 17 to 33, 33 to 17 after odd and even runs; planted "modulus - 16" encoder | `benches/divider.py`, `rtl/modulus.sv`; `tests/faults/modulus_minus_16.patch` | encoder is plain binary M[5:0]; divider_moduli met at every corner, -40 and 125 C; the fault fails divider_moduli on a copy at tt (moduli_failed 2) but is not in CI: it would rerun the 17-minute bench at nine points (pending) |
| R6 | clk_div from cell 3 or 4 applies bits late | divider bench with M from the RTL encoder through kit flip-flops on fdiv from cell 1; planted clk_div from cell 3 | `benches/divider.py`, `spice/divider.sp`, `benches/decks/mreg.sp`; `tests/faults/clkdiv_from_cell3.patch` | fdiv from cell 1's mod out; the fault fails divider_moduli on a copy at tt (moduli_failed 16) but is not in CI for the same run time (pending) |
| R7 | 1.2 V pump in triode at vctrl 0.9 V | pump bench DC sweep 0.25 to 0.95 V, cp_window_err_pct at every corner and temperature; locks at 0.35, 0.6, 0.85 V | `benches/pump.py` | window 0.35 to 0.85 V held within 10 % at every corner and temperature (pump bench, cp_window_err_pct at most 5.75 %); ref_spur met at every corner (worst -57.8 dBc) and over 20 mismatch samples (worst -60.5 dBc) |
| R8 | calibration on the secant, loop on the local slope | vco bench kvco_local_dev_pct; model at channels locking at 0.35, 0.6, 0.85 V; planted varactor bias shift | `benches/vco.py`; model bench | local Kvco printed by the vco bench; the model rows are not built yet |
| R9 | follower stacks put 2 Vbe across the off device | divider bench npn_vce_max_v, npn_veb_max_v at every corner, -40 and 125 C | `benches/divider.py`, `spice/cml23.sp` | collector-driven latches; npn_vce_divider at most 1.335 V (slow, -40 C), npn_veb_divider at most 0.0003 V: met; the planted follower stack is not built yet (listed) |
| R10 | frequency error that reads zero whatever the divider counts | loop bench freq_err_ppm from the VCO's own zero crossings; div_miscounts | `benches/loop.py`, `benches/measure.py` (unit-tested on edges with known offsets) | definition built; the planted extra count for M >= 30 is not built yet (listed) |
| R11 | step comparison on raw vctrl | loop bench step_error_pct against the model | model bench | not built yet (row model_agreement pending) |
| R12 | VCO swing beyond the Vce window; tails off at 3.465 V | vco bench npn rows over every band, -40 and 125 C; powerup bench (supply ramp, enable, disable) | `benches/vco.py`, `benches/powerup.py` | amplitude loop not built (note vco-amplitude: 0.35 to 0.58 V differential peak without it); oscillator npn Vce at most 1.21 V, no reverse Veb; powerup bench in CI |
| R13 | tank level drives cell 1 into saturation | vco bench cm_cell1_v, cm_buf_v, vbc_fwd_max_v | `benches/vco.py`, `spice/vco.sp` | MIM coupling with replica bias built |
| R14 | phase margin 53 to 55 degrees | model pm_min_deg over channels and corners | `spice/lpf.sp` (C1 5 pF, R2 6 kOhm, C2 150 pF, R3 8 kOhm, C3 0.2 pF + varactors) | filter built with the plan's values; the model is not built yet |
| R15 | forced vctrl settles slowly through a switch | force buffer of at most 100 Ohm; model vctrl error at each count window | `spice/cp.sp`; model bench | force buffer built, 92 to 163 Ohm (note pump-force-buffer: above 100 Ohm at slow); the model is not built yet |
| R16 | breakdown rows from one channel only | rows on the vco and divider benches at -40 and 125 C; buffer rows with temperatures | `signoff/epicycle.limits.toml` (locked), benches vco, divider, buffer | configured |
| R17 | mod path into cell 2 longer than its input period | divider bench at 3.5 GHz, slow corner, -40 C; mod_delay_ps | `benches/divider.py`, `spice/lvlshift.sp` | differential pp/pn built; mod_delay_ps 59 to 110 ps against the 0.3 ns budget (divider bench) |
| R18 | trap at 50 steps reads 0.13 % low; CI time | range benches at 200 steps a cycle; loop at 50 steps, from near lock; CI time in the README | `benches/vco.py`, `benches/loop.py`, README | range benches at 200 steps; the whole transistor loop costs hours a corner (note loop-simulation-cost) and the oscillator bench an hour a point (note vco-bench-runtime): both run outside CI for now |

## Cases of the second review of the plan

| case | failing case (short) | state | what holds it |
|---|---|---|---|
| 1 | N_int and the word written and handed over apart, misaligned across r = 25 | fixed in the logic built here; the register block is not built yet | `rtl/mash211.sv` carries N_int through the word's pipeline (nint_in to nint_out, 6 edges); logic bench prints mash_nint_misaligned; planted `tests/faults/nint_one_early.patch` fails mash_bit_exact. The rule for regs and epicycle_ctrl (one 25-bit channel value, range-checked and handed to clk_div in one handshake) and the locked trim across r = 25 in the model bench wait for those parts (pending) |
| 2 | clk_div is a pulse of about one VCO period; the flow times a 5 ns clock | open in part | the level shifter's fdiv high time is printed by the divider bench (fdiv_high_ns); the flow's minimum-pulse-width constraint waits for the flow (pending) |
| 3 | a channel write while locked keeps the old band and pump code | not built yet | rule for seq and pump_cal: on each accepted channel write, predict the lock voltage from the stored counts; inside 0.35 to 0.85 V update the pump code, outside rerun search and calibration; both cases in the model bench (pending) |
| 4 | the reused 0.6 V count (64 cycles, 7.8 MHz a count) is too coarse for the 10 % Kvco budget | not built yet | rule for band_search and pump_cal: count 0.6 V again for 2.2 us in the chosen band, also under band override; first three search windows of 32 cycles; the bandwidth bench sweeps the counter's phase (pending). The loop bench's own start-up counts the transistor oscillator from interpolated zero crossings, not by a window counter |
| 5 | the extracted divider is never required at 3.5 GHz | not built yet | once cml23 and lvlshift are drawn, their `layout` keys make signoff simulate the divider bench (divider_moduli, divider_coverage) on the extracted cells at every corner; pending until the layout exists |
| 6 | no bench sees power-up or disable | built | `benches/powerup.py`: both supplies from 0 with en low, enable, disable, every corner; npn_vce_max_v and npn_veb_max_v judged by the project's own rows npn_vce_powerup and npn_veb_powerup (1.4 V, 1.0 V); bias_start_ns and osc_start_ns printed for the cold-start budget |
