# cp_slice: up and down apart with vbp_cp copied from the vbn_cp diode

With `vbp_cp` made as the bias cell makes it, from the W = 2.1 copy of the `vbn_cp` diode into the `vbp_cp` diode, `bench/cp_match.sp` on the first schematic gave 3.36% at tt, 1.83% at ss_hot and 5.21% at ff_cold over 0.6 to 1.2 V, with the down current 1 to 5% under the up current.

The up current passes two copies at low drain voltages.
The bias cell's copy has its drain at `vbp_cp` (0.51 to 0.54 V) against 0.80 V on the `vbn_cp` diode, and `XM11` has 0.42 to 0.54 V across it against the 1.19 to 1.35 V of the `vbp_cp` diode.
The sink's drain `sn` was set by a standard-threshold diode less the gate-source voltage of the lvt cascode, and sat at 0.55 V at ss_hot and 0.40 V at ff_cold, the opposite of the copy's drain, which is highest at ff_cold.
A drain sweep of the sink alone gave the same slope at all three corners (0.13 of its current per volt near 0.5 V), so the spread came from where `sn` sat.

| Variant (schematic, 50 mV steps, worst over the window, %) | tt | ss_hot | ff_cold |
|---|---|---|---|
| first slice | 3.23 | 1.69 | 5.00 |
| `XM21` as a standard-threshold cascode | 5.29 | 2.83 | 7.73 |
| `vcn` from an lvt pfet follower on `gp` in its own well (`XM8` W = 4, L = 1) | 3.16 | 3.27 | 3.35 |
| same, with `XM22` 3% wide (W = 2.06) | 0.58 | 1.33 | 0.27 |
| same, with `XM12` at W = 24 | 0.38 | 0.78 | 0.23 |
| follower in the vdd well instead (W = 16), `XM22` and `XM12` as above | 0.71 | 1.04 | 0.52 |

`XM8` is now a `pfet_01v8_lvt` follower with its gate on `gp` and its source and well on `vcn`, so `vcn` is `vbp_cp` plus one lvt Vsg and `sn` is that less the Vgs of `XM21`.
The two lvt thresholds move together over process and temperature, and `sn` follows the copy's drain, at 0.42 V (ss_hot), 0.46 V (tt) and 0.50 V (ff_cold).
`XM22` is 3% wider than the `vbn_cp` diode for the loss that the up path keeps at every corner, and `XM12` went from 16 to 24 um so that `sp` leaves `XM11` in saturation at the top of the window at ss_hot.
The follower's own well was kept over the vdd-well variant for its lower figure at ss_hot.

The slice now gives 0.28, 0.71 and 0.36% on the schematic and 0.49, 0.97 and 0.53% on the extracted netlist at tt, ss_hot and ff_cold.

Runs: variant netlists of the slice through a copy of `bench/cp_match.sp` in `build/runs/cp_slice_layout/sw`, then `signoff sim signoff/cp_slice.toml cp_match` with and without `--schematic`, working tree of 2026-12-21.
