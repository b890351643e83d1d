# ugb layout: offset of the input pairs drawn in fingers

The input pairs are drawn common-centroid in equal fingers, 2 um for the pmos pair and 1 um for the nmos pair, so that the two halves of each pair are built alike. The schematic had them as single devices of 12, 4 and 16 um (`XM11`, `XM11B`, `XM12`) and 8 um (`XM9`, `XM10`). The first LVS-clean drawing moved the offset of `bench/ugb_offset.sp` at 0.6 V by 6.8 mV at tt and 9.9 mV at ff_cold, where only the pmos pair works.

| Netlist | tt, at 0.6, 0.9 and 1.2 V (mV) | ff_cold, at 0.6, 0.9 and 1.2 V (mV) |
|---|---|---|
| schematic | -1.20, -1.44, -3.13 | -0.71, -0.01, -1.06 |
| first drawing, extracted | 5.65, 1.32, -2.81 | 9.23, 4.38, 0.66 |

## Cause

We gave the extracted devices back their schematic geometry in groups and reran ff_cold. With every device as in the schematic the offset at 0.6 V was -0.47 mV. The pmos pair alone brought 9.23 mV down to 3.05 mV, the output devices and the follower to 7.08 mV, the fold (`XM29` to `XM32`) to 8.02 mV, and every other group left it within 0.3 mV. As single devices of three widths the pmos pair's `inp` half and `out` half carry different currents per um, and the schematic's ratio balance had been set with that difference in it. Each of the three devices alone moved the offset by 8 to 28 mV. Drawn in equal fingers, the halves match and the balance is off by about 3 uA at ff_cold.

## Attempts

The fold sets most of `gp` at the low end of the window, so it was trimmed there. All runs are `bench/ugb_offset.sp` on the first drawing's extracted netlist with the change made in the netlist, and the tracking is `bench/ugb_track.sp` at tt with the extracted buffer, working tree of 2026-12-21.

| Fold | tt (mV) | ss_hot (mV) | ff_cold (mV) | tracking at tt (mV) |
|---|---|---|---|---|
| `XM29` and `XM30` of 2 and 5 units, as drawn first | 5.65, 1.32, -2.81 | 2.93, -0.62, -5.30 | 9.23, 4.38, 0.66 | 38.7, 29.9, 33.3 |
| `XM32` at W = 1.6 um against `XM31` at 1.4 um | -0.54, -0.53, -2.85 | -4.35, -3.22, -5.42 | 3.79, 3.09, 0.66 | 33.9, 32.3, 33.4 |
| `XM30` of 6 units | -2.52, -1.30, -2.90 | -6.22, -4.07, -5.55 | 1.70, 2.39, 0.64 | not run |
| `XM29` and `XM30` of 4 and 11 units | -0.05, -0.54, -2.87 | -2.96, -2.81, -5.46 | 3.30, 2.73, 0.64 | 34.5, 32.5, 33.4 |

The ratio of 4 to 11 keeps the fold in units of one width and length. It comes within 0.05 mV of the 1.6 um `XM32` at tt and ss_hot, is 0.5 mV better at ff_cold and tracks 0.6 mV worse at tt. Its worst offset is at 1.2 V at ss_hot, which the fold does not reach.

## Kept

The fold is now 4 and 11 units, and the pair devices in the schematic carry the drawn number of fingers (nf), so the schematic sees the drawn widths. The sign-off run on the drawn cell gives 2.87, 5.46 and 3.42 mV at tt, ss_hot and ff_cold, and the schematic gives 3.13, 4.19 and 1.07 mV (`signoff run signoff/ugb.toml` and `signoff sim signoff/ugb.toml ugb_offset --schematic`, working tree of 2026-12-21).
