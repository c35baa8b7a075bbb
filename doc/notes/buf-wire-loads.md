# buf: estimated wire loads and junction areas

The buffer's schematic carries a capacitor to vss on each of its nets, labelled as an
estimated wire load: 4 fF on the pair's emitters, 10 fF on the tail's gate line (it runs
along the 120 fingers of the tail), 10 fF on ibias (route from the bias block), 5 fF on
each input (the buffer's branch of the oscillator's output net) and 10 fF on each output
(route to the serializer).

The kit's sg13_hv_nmos computes as, ad, ps and pd from w, ng, z1 and z2 whenever as is left
at 0, so the buffer's hv NMOS already had the kit's junction areas and no instance sets
them. The tail (m=120) was already a single instance. The pair, one Nx=4 device a side at
the time of these runs, was later split into four Nx=1 devices a side for its mismatch
(buffer-duty-mismatch.md).

The buffer bench (the earlier deck, with ideal 50 uA references) was run at tt, 27 C,
before and after the loads (`signoff sim signoff/epicycle.toml buffer --corner tt
--samples 0 --at temp=27`).

| figure | before | after |
|---|---|---|
| swing_vppd | 0.8747 | 0.8718 |
| duty_error_pct | 0.00124 | 0.00129 |
| buf_npn_vce_max_v | 1.0128 | 1.0126 |
| buf_power_mw | 20.80 | 20.79 |

Only the swing moved, by 0.3 %, from the 10 fF added beside each 150 fF load.
