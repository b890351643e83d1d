# Ring core layout: a rerun loaded the previous cell

The first drawing of `ring_core` saved the cell, and the next run, with every coordinate moved by 0.15 um to keep the guard ring's implant inside the cell box, started with `load ring_core -force`.
That read the saved `ring_core.mag` back, so the new shapes were painted over the old ones.
Magic then counted 56 DRC errors (met1.2, li.3, licon.1, mcon.2 and others, all where old and new shapes nearly overlapped), and no GDS was written because the saved cell named generated device cells that had never been saved.

Every cell of the ring script is now created in memory with `cellname create` and cleared before it is drawn, so a .mag left in `build/ring/` is never read, and `ring_core` is no longer saved.
The next run was DRC clean in both decks and matched in LVS, and two runs in a row in the same folder give the same result.

Runs: `build/runs/layout_core/core` (`core.tcl`, then `signoff run signoff/core.toml --only drc,lvs`), working tree of 2026-12-21.
