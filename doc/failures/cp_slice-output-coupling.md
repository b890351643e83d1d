# cp_slice layout: vctrl coupled to dnb in the bus channel

The first bus order put the m3 bus of `dnb` next to that of `vctrl` across the whole tile, which gave 3.3 fF between them in each slice against 0.8 fF between `dn` and `vctrl`.
In `bench/cp_transient.sp` at tt, with the extracted slice in place of the schematic, the `vctrl` glitch in lock rose from 6.5 mV (schematic) to 44.4 mV, since the seven slices' `dnb` lines kick the 0.55 pF filter capacitor together.

The steering gates' buses stay below the outputs, so that no gate riser crosses an output riser, and vss lines now run on each side of the `vctrl` and `vdump` buses, tied to the rail at the tile's right edge.
Each output now couples 0.6 to 0.8 fF to each of the four gate nets, which nearly cancels in lock, and the two outputs carry 13.2 and 13.1 fF in all.

| Extracted slice in `cp_transient.sp`, tt | Glitch in lock (mV) | Charge a lock cycle (fC) |
|---|---|---|
| `dnb` beside `vctrl` | 44.4 | -2.03 |
| `vcn` between them | 14.0 | -1.54 |
| vss shields on both sides of the outputs | 8.4 | -2.56 |
| same, every wiring capacitor left out | 6.9 | -0.07 |
| schematic of the same slice | 6.5 | -0.05 |
| schematic before the mends, with wire-load estimates | 7.1 | 1.47 |

The charge a lock cycle moves with the capacitance on the bias nodes rather than with the outputs.
With the wiring capacitors of `gp`, `gn`, `vcp`, `vcn`, `sp` and `sn` left out it went to -9.8 fC, and with those of `vctrl` and `vdump` left out it stayed at -2.6 fC, so the cascode gates are kicked at the edges and their own capacitance holds them.

Runs: `bench/cp_transient.sp` through `scripts/spicerun.py` with the slice's netlist swapped in `cells.spice`, in `build/runs/cp_slice_layout/tr_*_tt`, working tree of 2026-12-21.
