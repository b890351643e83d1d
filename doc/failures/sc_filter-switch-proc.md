# Filter layout: a Tcl proc named switch left every device empty

The first drawing of `sc_filter` defined its transmission-gate helper as `proc switch`.
That replaced Tcl's own `switch` command, which the kit's device generators use, so every `magic::gencell` call made a cell with nothing in it and reported no error.
The GDS held the wiring and eleven empty device cells, DRC passed, and LVS found no devices in the layout (0 of 4 MIM groups, 0 of 14 MOS groups).

The helper is now `transmission_half`, and every device cell is drawn.
A layout script must not define a proc with the name of a Tcl command.

Runs: `make build/gds/sc_filter.gds`, then `signoff run signoff/sc_filter.toml --only drc,lvs`, logs in `build/runs/sc_filter_layout/`, working tree of 2026-12-21.
