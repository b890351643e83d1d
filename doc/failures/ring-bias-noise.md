# Ring: jitter estimate four to five times the limit, from the bias path

The first jitter estimate (`model/noise.py`, band nearest 800 MHz at `vmid`, 100 MHz reference) gave 58.6 ps rms at tt, 49.7 at ss_hot and 61.3 at ff_cold against the specification's 12 ps, with the ring's free-running phase noise at -67.5 dBc/Hz at 1 MHz (tt).
The pump (0.85 ps) and the filter's kT/C (0.34 ps) are far inside their shares, and the ring's inverters and latches alone would give 2.3 ps.
The excess is noise current into the ring's supply node `vtop` from the tuning path.
The bias cell's self-biased source diode `xmb1` (2 by 1 um) is 69% of the flicker current there, its output mirror `xmi1` 13% and the ring's `nbias` diode `xmnb` 10%.
The ring's mirrors (4x from `nbias` to `vref_p`) and the DAC (160 to 18 at band 8) multiply their noise current by about 36 with no filtering in the band that matters, since `vref_p` carries the tuning.
With the bias cell's noise left out, the ring's core and tuning path (DAC, V-to-I, mirrors, `xmnb` included) still give 23 ps, so a filter must sit after `xmnb`, and the devices after it need the same look.

## Fix

The fixed share of the DAC reference is now low-passed inside the ring before it is multiplied, and the bias cell is unchanged.
`MNF` has its own diode `MNB2` (60 uA), whose gate reaches `MNF` through 4 MOhm of `res_high_po` with 1.6 pF of MIM on `nfix_f` (corner near 25 kHz, far below the 5 MHz loop bandwidth).
`MNF` runs at L = 4 um and about 0.45 V of overdrive, which the tails could not share, since they have only 0.2 to 0.3 V at `s1`.
The tails' diode `MNB` is not filtered (`ring-tail-filter.md`) but is fed from a 50 uA copy of the filtered share, so the bias cell reaches the tails only through the filter as well.
The DAC reference carries four times its old current (`MPD` 72 um, `MNF` 160 uA, tails 50 uA each, a unit at 5/36 of the reference), which lowers the relative noise of every device after the filter.
Neither `vref_p` nor the V-to-I gained a pole, and the `vref_p` pole moved from 39 to 132 MHz at tt (`ring-tuning-pole.md`).
A timer in the ring shorts the filter for 310 to 460 ns after the bias appears, so the ring still settles within the bias wait (`ring-bias-filter-start.md`).
The steps that fell short on the way are in `ring-fixed-share-noise.md`.

| Corner | Band | `vctrl` (V) | Ring L(1 MHz) (dBc/Hz) | Jitter (ps rms) | Ring share (ps rms) |
|---|---|---|---|---|---|
| tt | 7 | 0.894 | -91.6 | 4.08 | 3.97 |
| tt | 8 | 0.802 | -91.6 | 4.11 | 4.00 |
| ss_hot | 10 | 0.907 | -92.7 | 3.87 | 3.73 |
| ff_cold | 5 | 0.853 | -90.9 | 4.15 | 4.05 |

The ring's share is inside the 6 ps that the architecture gives it, and the total meets the stretch 8 ps at every corner.
Split by group with the model's own coefficients (tt, band 7), the ring core gives 2.1 ps, the tuning path 3.0 ps and what the filter lets through from the bias cell 1.5 ps.
The tuning path is now mostly thermal noise of `MNF`, the tails, `MPD` and the tails' diode `MNB`.
The ring draws 1.76 mW at tt on code 9 at `vmid` (1.06 mW before), inside its 2.5 mW share, and every band's frequency at `vmid` fell by 0.2 to 1.3% over the three corners (`ring_tune.sp`).
The loop bench's first step and the reference spur moved with the faster tuning path (`loop-first-step.md`).

Runs: `model/noise.py` `measure` at each corner in `build/runs/ringnoise/after/noise_CORNER/noise/` (band 8 at tt in `noise_tt_b8`), through the loop of the synthetic tt block set, working tree of 2026-12-20.
