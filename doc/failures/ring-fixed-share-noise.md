# Ring: bias filter alone left the fixed share's own noise

The first step low-passed `nbias` ahead of the tails and of `MNF` (1 MOhm of `res_high_po`, 3.2 pF of MIM) and changed nothing else.
The jitter estimate at tt was 8.4 ps on band 7 (58.6 ps for the first ring on band 8), with the ring's tuning path at 6.9 ps and `MNF` alone at 5.4 ps, almost all of it thermal noise.
`MNF` carried 40 uA at W/L = 16 in moderate inversion, and the DAC multiplies its noise current by about 8 on band 7.
Scaling the whole DAC reference threefold (a unit at 5/27 of it, with the tails, the V-to-I pair, `RDEG` and `MPD` scaled to match) and a 2 MOhm filter gave 5.2 ps, with `MNF` still the largest part at 3.1 ps.
A higher overdrive for `MNF` was not possible on the shared gate, because the tails sit at only 0.2 to 0.3 V at `s1`.
`MNF` now has its own diode `MNB2` and filter, at L = 4 um and about 0.45 V of overdrive, which gave 4.1 ps.
A fourfold reference, needed for the tuning pole (`ring-tuning-pole.md`), then gave 3.8 ps, and taking the filter off the tails' gate (`ring-tail-filter.md`) settled the design at 4.1 ps.

Runs: netlist variants of the ring through `model/noise.py` `measure` at tt, in `build/runs/ringnoise/A_tt`, `B_tt`, `C_tt`, `E3_tt` and `after/noise_tt`, working tree of 2026-12-20.
