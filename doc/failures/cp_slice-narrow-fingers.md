# cp_slice layout: narrow fingers broke the mirror ratio

The first drawing split `XM11` into eight fingers of 0.5 um, with the two fingers of `XM7` in the middle and dummies at the ends, and `XM22` into two fingers of 1.03 um between dummies.
DRC was clean and LVS matched, since LVS compares summed widths.
On the extracted netlist, `bench/cp_match.sp` gave 19.9 uA up and 10.9 uA down at tt, and 58.9, 48.5 and 65.1% at tt, ss_hot and ff_cold.

The slice's mirrors copy single-finger diodes in the bias cell (W = 4 and W = 2 at L = 1), and the kit's models give a narrow finger its own threshold and mobility, so a mirror copies its diode only with fingers of the diode's width.
`XM11` and `XM22` are now single fingers of their schematic width, each between two dummies of the same size in one diffusion, and `XM7` and `XM9` stand beside them.
The cascodes keep their fingers (3 um for `XM12`, 1 um for `XM21`), since their current is set by the mirrors, and the extracted figures came out within 0.3% of the schematic's.

The bias cell's `vbn_cp` and `vbp_cp` diodes must stay single fingers of W = 2 and W = 4 for the same reason, or the slice's mirrors must follow their finger width.

Runs: `signoff sim signoff/cp_slice.toml cp_match` at each corner on the extracted netlist, in `build/signoff/cp_slice.sim.cp_match`, working tree of 2026-12-21.
