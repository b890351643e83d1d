# Ring bias layout: abutted guard rings of unequal length

The first drawing of `ring_bias` abutted every device to its neighbour, so that neighbours shared one line of the kit generator's guard ring.
Both DRC decks then reported 84 licon.2 violations on the shared lines, wherever the two devices had different heights (for example XMPN2 beside XMPT, or XRDEG beside XMI).
The generator spaces the contacts of a ring side over that side's own length, so two overlapping sides of different lengths put their contacts as little as 0.05 um apart.
Neighbours of equal height (the four XMI fingers, XMNT1 and XMNT2, XMNB2 and XMNF) share contacts at the same places and passed.

Devices of unequal height now keep a 0.6 um gap, which also carries the vertical m1 that used the shared line.
The gaps then split the pfet row into wells 0.07 um apart (nwell.2a), so one n-well rectangle now covers the whole row and its rings reach `vdd` through a single li strap.
DRC is clean in both decks and LVS matches.

Runs: `build/runs/layout_bias/check` (`draw.tcl`, then `signoff run signoff/bias.toml --only drc,lvs`), working tree of 2026-12-21.
