# cp_slice layout: enb shorted to gn

When the taller single finger of `XM22` pushed the gn bus up from 3.3 to 3.9 um, the via that lifts the gate of `XM6` to the enb bus stayed at the old 3.95 um.
Its m2 then touched the via of the gn bus, and LVS found `enb` and `gn` merged, with `XM6` biased by its own drain.
The lift now follows the height of the enb bus, and LVS matches.

Runs: `signoff run signoff/cp_slice.toml --only drc,lvs`, working tree of 2026-12-21.
