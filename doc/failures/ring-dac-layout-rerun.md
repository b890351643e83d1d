# Ring DAC layout: a rerun drew over the previous cell

Magic's `load ring_dac -force` reads `ring_dac.mag` from the working directory when one is there, so a second run of the drawing procedure started from the first run's cell instead of an empty one.
The unit devices kept their old places and instance names, and the new wiring was painted over the old.
With the diode drawn as 8 units over a cell drawn for 7, LVS reported `vref_p` shorted to `vdd`.
While the arrangement did not change, the rerun only repeated the same shapes and passed, so the fault showed only once the unit plan moved.

The procedure now selects and deletes everything in the cell right after loading it.
Two runs in a row write the same `ring_dac.mag` apart from timestamps, and a diode of 8 units drawn after 7 gives a clean cell.
`make ring-gds` runs in `build/ring/`, where the .mag of every subcell stays between runs, so every part drawn there needs the same clearing.

Runs: `build/runs/layout_dac/neg/stale` (8 units, then 7, without the clearing) and `build/runs/layout_dac/check.sh`, working tree of 2026-12-21.
