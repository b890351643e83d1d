# cp_slice: steering edges coupled into the other pair and the bias

The drawn slice gave a charge a cycle that was not linear in the pulse width, while its schematic was. With ideal
UP and DN pulses into the pump alone (vctrl held, code 4, DN 200 ps, UP 200 ps + e, 30 ps edges, both ending
together), the slope of the charge against e was:

| Corner, vctrl | -100 to -60 ps (uA) | near 0 (uA) | +60 to +150 ps (uA) |
|---|---|---|---|
| ff_cold, 0.97 V, drawn before | 17 to 28 | 59 to 66 | 34 to 41 |
| tt, 0.9 V, drawn before | 27 to 30 | 53 to 62 | 41 to 43 |
| ss_hot, 1.2 V, drawn before | 35 to 36 | 42 to 55 | 44 to 46 |
| ff_cold, 0.97 V, schematic | 43.7 | 44.9 | 44.5 |
| ff_cold, 0.97 V, drawn after | 41.7 to 42.6 | 44.0 to 45.6 | 43.8 to 45.2 |
| ss_hot, 1.2 V, drawn after | 49.6 to 50.2 | 46.6 to 53.5 | 47.8 to 48.1 |

## Cause

The m3 buses crossed the tile at 0.65 um pitch in the order vbn, vbp, gp, up, upb, dn, dnb, vcn. dnb ran beside
vcn (2.0 fF) and the up pair beside the down pair, and the p pair's gate risers ran side by side up to their gate
straps. Each steering edge moved the other pair's lines and the cascode gates, which the quarter copies pull
back over about a nanosecond (vcn fell by about 120 mV when DN turned on). The charge of a pulse then depended on
the time between the up and down edges, that is on the phase error. Deleting only the extracted capacitors from
the switch lines to the bias nodes did not make the slice linear, because the pairs also coupled to each other.

## Fix

The bias buses moved below a vss line at the bottom of the channel, a second vss line separates the up pair from
the down pair, and a vss riser runs between the two pairs' gate risers. The down pair's column moved 0.5 um to
make room. The slice keeps its 780.5 um2, and `signoff run signoff/cp_slice.toml` passes (DRC, LVS and the
cp_match row).

Runs: a scratch deck of the pump alone (`charge_pump` with its four steering inputs from ideal sources through
100 ohm, vctrl held by a source through a meter, the bias held at the settled bias cell's outputs), which is not
kept in the project, on the slice of commit eb38e13 (before) and of commit 2cf03b6 (after), 2026-12-22.
