# cp_slice layout: tap implants between abutted tiles

The vss and vdd tap strips first stopped 0.3 um short of the tile's sides.
A single tile was clean, but a row of three tiles gave two psdm.1 and two nsdm.1 errors in the kit's KLayout deck, one pair at each joint, because the implants of neighbouring strips left a 0.35 um sliver between them.
The strips now stop 0.45 um short, and a row of seven tiles is clean in both the KLayout deck and Magic's full rules.

Runs: rows of three and seven tiles built from `cp_slice.gds` in `build/runs/cp_slice_layout/kl`, working tree of 2026-12-21.
