# ugb layout: tracking with the drawn wiring

With the drawn buffer in place of its schematic, `bench/ugb_track.sp` reads 4.6 to 12.8 mV worse than with the schematic's wire-load estimates. The row `ugb_tracking` (20 mV) was already unmet, and the drawn cell moves it further away.

| Buffer in `bench/ugb_track.sp` | tt (mV) | ss_hot (mV) | ff_cold (mV) |
|---|---|---|---|
| schematic with the wire-load estimates | 29.2, 24.3, 25.1 | 32.1, 28.1, 31.5 | 24.4, 19.3, 19.0 |
| schematic as drawn, no estimates | 29.1, 23.7, 25.5 | 32.5, 27.8, 31.9 | 24.8, 18.7, 18.5 |
| first drawing, extracted | 38.7, 29.9, 33.3 | not run | not run |
| present drawing, extracted | 33.8, 31.7, 32.3 | 38.3, 36.3, 38.5 | 37.2, 28.5, 28.4 |

Figures are the worst error over the pulses at 0.6, 0.9 and 1.2 V. The extracted rows ran the deck that `signoff sim signoff/sparrow.toml ugb_track` writes, with the `ugb` subcircuit replaced by `build/extracted/ugb_reduced.spice` (`build/runs/ugb_layout/track`), all on the present `cp_slice` schematic, working tree of 2026-12-21.

## Cause

The estimates were 1 um MIMs of about 3 fF. The drawn wiring is 17 to 26 fF on `gp`, `gn`, `na`, `nb`, `nx` and `pb` and 39 fF on `gq`, since those nets join four bands of devices through m2 channels and m3 risers. Taking one net's wiring out of the drawing at tt, before `XM23` moved, gave the following.

| Wiring removed | tt (mV) |
|---|---|
| none | 34.0, 32.0, 32.6 |
| `gp` | 30.7, 28.0, 28.9 |
| `gn` | 32.4, 29.9, 31.1 |
| `nb` | 33.2, 29.7, 29.7 |
| `na` | 34.0, 30.1, 30.5 |
| `pb` | 32.8, 30.6, 32.1 |
| `gq` | 33.3, 31.3, 31.9 |
| all | 28.3, 23.3, 25.4 |

At ff_cold the drawn buffer with all of its wiring removed still reads 31.8, 22.2 and 21.0 mV. Its offset at 0.6 V there is 3.3 mV against -0.4 mV in the schematic (see the note on the input pairs drawn in fingers), and the rest comes with the drawn devices' diffusions.

## What was done

- Each riser was placed among the devices it joins, instead of in one group at the left.
- `XM26` moved to the right end of the pbias row, over the follower and the output pmos that share `gq`.
- The follower moved between the fold and the output pmos, next to the other `gp` devices.
- `XM23` moved to the end of the output pmos array nearest the other `gp` drains.

The fold trim of the note on the input pairs took tt from 38.7 to 34.5 mV, and these moves took it on to 33.8 mV.

## What a mend still needs

A floorplan that keeps `gp` and `gn` within one or two bands, with the output devices, their diodes and the ratio mirrors side by side, and the mirror nodes `na` and `nb` next to the nmos pair. The present cell spreads them over four bands of 76 um height beside the output MIM.
