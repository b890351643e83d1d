# cp_slice layout: steering buses beside the cascode gates and the other pair

The slice carries its buses across the tile on m3 at 0.65 um pitch, so that seven tiles side by side join them.
The first order from the bottom was `vbn vbp gp up upb dn dnb vcn`, then the shielded outputs and the cascode nodes.
We measured the pump alone with ideal pulses at code 4, with vctrl held by a source.
DN lasts 200 ps and UP 200 ps + e, or DN is longer by |e| for e < 0, both pulses end together, and the edges take 30 ps through 100 ohm with the core's wire loads on the four lines.
The slope of the charge per cycle against e should equal the pump's DC current.
The schematic slice met that within 5%, while the extracted slice gave 17 to 66 uA at ff_cold against 44.3 uA.

## Cause

Removing the extracted wiring capacitors group by group, at ff_cold and 0.97 V, found two couplings.

| Extracted slice, ff_cold, 0.97 V | Slope over e = -150 to +150 ps (uA) |
|---|---|
| as extracted | 17.3 to 66.1 |
| dummies on sp and sn (X0, X7, X23, X28) removed | 16.6 to 64.9 |
| every capacitor on sp, sn, vcn, vcp, gp and gn removed | 26.7 to 81.4 |
| capacitors from the four steering lines to those six nodes removed | 30.0 to 77.6 |
| capacitors between the up pair's lines and the down pair's removed | 27.2 to 44.0 |
| `dnb`-`vcn`, `up`-`gp`, `dnb`-`gp` and the four between the pairs removed | 41.4 to 48.0 |
| same, with `up`-`dn` (0.82 fF) kept | 34.6 to 54.7 |
| every capacitor on the four steering lines removed | 41.0 to 46.6 |
| every wiring capacitor removed | 43.1 to 45.3 |

- The `dnb` bus ran beside `vcn` for 18.7 um (2.0 fF). When DN is asserted, `dnb` falls and pulls `vcn` down by about 120 mV. The follower `XM8` then turns off, and only the 3 uA copy in `XM7` pulls `vcn` back, which takes about 1 ns. `XM21` carries little current until `sn` has fallen 80 mV after its gate, so the sink gives well under its DC current for the first few hundred picoseconds of every DN pulse. `up` beside `gp` (0.55 fF) disturbed the source mirror in the same way, though less.
- The `upb` bus ran beside `dn` across the tile (2.85 fF), and the up gate riser of the left p pair ran 0.6 um from the down gate riser of the right one (0.82 fF). With these, the charge depended on the time between the UP and DN start edges whenever they were within about 60 ps, while the edges' crossings moved by less than 1 ps. We did not trace this path further.

Either coupling alone keeps the slope far from linear, so mending the bias nodes alone is not enough. The dummies' junctions on `sp` and `sn` are not the cause.

## Fix

The bus order is now `vcn vbn vbp gp`, a vss line, `up upb`, a vss line, `dn dnb`, and then the outputs and cascode nodes as before.
The channel starts 0.65 um lower, so the tile keeps its 28.0 by 27.6 um.
The down pair moved 0.5 um to the right, and a vss riser runs between the p pairs' up and down gate risers from the middle shield to the gate straps.
The new shields cross the whole tile and are tied to the rail at its right edge like the old ones.

The down pair's buses now sit higher, so its n gate risers run longer beside the output risers, 0.16 um apart.
That raised `dn`-`vctrl` against `dnb`-`vctrl` and made the lock glitch in `bench/cp_transient.sp` grow from 8.1 to 9.1 mV at tt.
Every n gate riser now stands 0.1 um further off its output riser, which brought the glitch to 6.7 mV.

| Wiring capacitance in one slice (fF) | Before | After |
|---|---|---|
| `dnb`-`vcn` | 2.00 | 0.09 |
| `up`-`gp` | 0.55 | 0.06 |
| `dnb`-`gp` | 0.30 | 0.35 |
| `upb`-`dn` | 2.85 | 0.08 |
| `up`-`dn` | 0.82 | 0.09 |
| `dn`-`vctrl` / `dnb`-`vctrl` | 0.66 / 0.60 | 0.69 / 0.53 |
| `up`-`vctrl` / `upb`-`vctrl` | 0.60 / 0.65 | 0.57 / 0.62 |
| total on `up`, `upb`, `dn`, `dnb` | 9.1 to 9.9 | 9.7 to 10.0 |

The coupling became capacitance to vss, so each steering line carries about the same load as before.

## Results

Ideal-pulse deck at code 4, slope of the charge against e over -150 to +150 ps (points at 0, +-10, +-30, +-60, +-100 and +-150 ps).
The DC current is the mean of the UP and DN currents of the extracted pump at the same vctrl, and the worst deviation is taken from it.

| Corner | vctrl (V) | DC current (uA) | Schematic (uA) | Drawn before (uA) | Drawn after (uA) |
|---|---|---|---|---|---|
| tt | 0.9 | 47.4 | 47.1 to 48.6 | 27.0 to 62.3 (43%) | 45.9 to 48.8 (3.2%) |
| ss_hot | 0.6 | 50.2 | 49.7 to 51.9 | 35.9 to 59.0 (28%) | 49.4 to 51.1 (1.9%) |
| ss_hot | 1.2 | 49.9 | 49.4 to 51.6 | 34.7 to 55.3 (30%) | 46.6 to 53.5 (7.2%) |
| ff_cold | 0.97 | 44.3 | 42.8 to 45.8 | 17.3 to 66.1 (61%) | 41.7 to 45.6 (5.8%) |

The worst point after the fix is ss_hot at 1.2 V, where e = -10 ps gives 53.5 uA.
On the first version of the fix, with the n gate risers still 0.42 um off, a 2 ps time step at ff_cold and at ss_hot 1.2 V moved no slope by more than 0.7 uA. Pulses of 100 ps instead of 200 ps gave 42.1 to 48.2 uA at ff_cold.

`bench/cp_transient.sp` at tt gave a lock glitch of 6.7 mV (8.1 before), -0.09 fC a lock cycle (-2.40 before) and 24.6 fC for the lone 0.5 ns UP pulse (24.2 before).

`signoff run signoff/cp_slice.toml` passes with DRC clean, LVS matched and `cp_match.mismatch_pct` at 0.49% (tt), 0.97% (ss_hot) and 0.53% (ff_cold), the same as before.
Seven tiles placed side by side in Magic gave no DRC errors and one net for each bus.

## What remains

The pump-event chain (pfd and nonoverlap on transistors, vctrl held at 0.97 V, ff_cold, code 4, 5 ps step) still bends.
Its slope went from 32 to 106 uA before to 45 to 97 uA after, with the zero crossing moved from -31 to -4 ps.
The rest follows the steering lines' load rather than any coupling in the slice.

| Pump-event chain, ff_cold | Slope over -140 to +80 ps (uA) |
|---|---|
| drawn slice, before | 32.4 to 105.7 |
| drawn slice, after | 45.0 to 96.7 |
| drawn slice, after, every capacitor on the steering lines removed | 43.1 to 49.0 |
| drawn slice, after, those capacitors moved to vss | 41.4 to 88.9 |
| drawn slice, after, those capacitors halved | 44.1 to 74.8 |
| drawn slice, after, pfd output drivers twice as wide | 40.4 to 72.3 |
| schematic slice | 43.5 to 51.1 |
| schematic slice with 10 fF to vss on each steering line | 41.3 to 84.2 |

The seven slices add about 70 fF of wiring to each pfd output, which slows its rising edges from 45 to 135 ps (10 to 90% on `up`) and leaves the shortest DN pulse at 1.57 V.
With ideal 100 ps edges and 100 ps pulses the drawn slice stays linear (41.9 to 46.5 uA), so the bend comes from the pfd's pulses at that load.
Mending it belongs to the pfd's output stage or the lines' load, and was not tried here. The loop bench was not rerun.

Runs: scratch copies of the ideal-pulse deck and of the pump-event chain built with `scripts/blockmeas.py`, `scripts/decks.py` and `loop_bench.settled_bias`, run outside the repository with variant netlists of the slice; `bench/cp_transient.sp` through `scripts/spicerun.py` with the slice's netlist swapped in `cells.spice`; `make netlist gds`, the extraction targets and `signoff run signoff/cp_slice.toml`; working tree of commit eb38e13 with this change to `layout/cp_slice.tcl`.
