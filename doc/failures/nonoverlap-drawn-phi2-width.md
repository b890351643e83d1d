# nonoverlap: phi2 narrowed once the cell was drawn

The schematic carried a MIM wire-load estimate on every internal node (1.2 um square) and on every output (2 um square).
The drawn cell extracts to 95.6 fF of wiring in all, well under those estimates, so the pulse delay ran faster.
With the slow pull-ups (M9, M13) at L = 0.8 um, `bench/noc_gaps.sp` on the extracted netlist gave a phi2 width of 0.78 ns at tt, 1.10 ns at ss_hot and 0.56 ns at ff_cold.
The ff_cold figure is under the 0.62 ns that the note "nonoverlap: wider phi2 for ff_cold crowded ss_hot" found enough for Cp2's exchange.

Both pull-ups went to L = 0.9 um, which gave 0.91 ns at tt, 1.35 ns at ss_hot and 0.66 ns at ff_cold on the extracted netlist.
L = 1.0 um gave 1.04, 1.62 and 0.74 ns, and was not taken because ss_hot then moves toward the crowding recorded in that note.
The gaps did not move with the length, since the pulse delay is outside the loop that sets them.
Note that the schematic alone, with no wiring at all, gives only 0.60 ns at tt, so a bench that needs the real width must use the extracted netlist.

Runs: `bench/noc_gaps.sp` at tt, ss_hot and ff_cold on the extracted netlist, in `build/runs/nonoverlap_layout/ext_*` (L = 0.8), `build/runs/nonoverlap_layout/exp/L*` (0.8, 0.9 and 1.0 on the same extraction) and `signoff run signoff/nonoverlap.toml` (L = 0.9, drawn), working tree of 2026-12-21.
