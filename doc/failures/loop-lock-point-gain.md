# Loop: gain at the lock point below the model's at ff_cold

The locked loop at ff_cold on band 5, code 4, has far less gain than the linear model gives it. The model takes
the pump's charge per unit of phase error as the chord between the 100 ps pump events about zero error, but the
loop locks at -89 ps, where the drawn pump gives about two thirds of that chord.

## How it shows

`make loop-steps CORNER=ff` locks the settling run on every band that the search can end on and steps the
reference by +10 ps at cycle 70 and back at cycle 130. Run on commit 7e572a1:

| Band, code | Lock point (ps) | Pump slope at the lock point (uA) | Model's slope (uA) | Bandwidth, +10 / -10 ps (MHz) | Phase margin, +10 / -10 ps (deg) | Model |
|---|---|---|---|---|---|---|
| 5, 4 | -88.9 | 31.9 | 48.4 | not read | not read | 4.48 MHz, 55.9 deg |
| 6, 4 | -27.9 | 60.1 | 55.6 | 5.17 / 5.36 | 47.3 / 62.9 | 5.20 MHz, 58.7 deg |

On band 5 the error did not come back to its lock point within either 60-cycle record. A second run without
steps, subtracted from the first (working tree of 2026-12-22, the same decks), read 3.41 MHz and 47.2 deg for
the +10 ps step and showed the -10 ps step settling 9 ps away from where the run without steps sat, so the loop
has a flat stretch about that lock point. On band 6 the two signs read 47 and 63 deg, because the charge for an
error 10 ps earlier than the lock point is 40 uA a second of error and for one 10 ps later 80 uA.

## Cause

Two scratch decks, not kept in the project, were run on the working tree of 2026-12-22. With `vctrl` held at
0.97 V, code 4 and the pfd driving the pump (fb from a source through 200 ohm), the charge a cycle against
fb - ref_d rises at
28 to 35 uA from -140 to -70 ps, 87 to 107 uA from 0 to +40 ps and 44 uA at +80 ps (the DC current is 44 uA).
The same curve with a 2 ps time step agreed within a few percent, so it is not the simulator's.

Driving the pump alone with ideal pulses (the down pulse 200 ps, the up pulse 200 ps + e, both ending together,
30 ps edges) separated the pump from the pfd:

| Slice netlist | Slope for e = -100 to -60 ps (uA) | near 0 (uA) | +60 to +150 ps (uA) |
|---|---|---|---|
| schematic | 43.7 | 44.9 | 44.5 |
| drawn, extracted | 17 to 22 | 60 to 66 | 34 to 41 |

The schematic slice is linear and the drawn one is not. The slice's m3 buses ran dnb beside vcn (2.0 fF) and
the up pair's lines beside the down pair's, so every steering edge moved a cascode gate or the other pair for a
time comparable to the pulses (`doc/failures/cp_slice-switch-bus-coupling.md`). A second, smaller part of the bend
comes from the pfd's pulses at the load of seven slices' steering lines: about 70 fF on each output slows its
rising edge from 45 to 135 ps, and the shortest DN pulse at ff_cold reaches only 1.57 V. With the shielded slice
the pfd-and-pump chain at ff_cold still runs from 45 to 97 uA, against 43 to 49 uA with the lines' wiring
removed.

## Attempts

1. The pfd's output drivers doubled (16/8 um, with wider pre-drivers and TSPC pull-downs), so that its pulses
   reach the rails at ff_cold. On the drawn slice the curve got worse: 28 to 35 uA below -50 ps, 88 uA at zero
   and 6 to 16 uA from +40 to +80 ps. With the schematic slice the committed pfd already gives 43.5 to 51 uA at
   ff_cold, and the doubled drivers took the zero-error pulse to 321 to 331 ps at ss_hot, over the pfd's 300.
   Not kept.
2. The pump slice's buses shielded (`doc/failures/cp_slice-switch-bus-coupling.md`), and the linear model given
   the pump's charge per unit of phase error about the loop's own lock point, which the pump-event chain now
   measures 10 ps either side of it. With the old trim table the step bench read 4.9 to 5.2 MHz and 58 deg at
   ss_hot, 4.0 to 8.2 MHz at tt, and at ff_cold 8.2 to 8.8 MHz on band 6 and 4.1 MHz on band 5, whose +10 ps
   step was not read (the same bench on the working tree of commit 2cf03b6).
3. The trim table refitted from the model bench's block figures of that tree (bands 0, 1, 5 and 9 to code 3,
   bands 3, 7 and 11 to code 4). On commit 2d5e295:

| Corner | Band, code | Bandwidth, +10 / -10 ps (MHz) | Phase margin (deg) | Model (MHz, deg) | Pump slope at lock, model's (uA) |
|---|---|---|---|---|---|
| tt | 7, 4 | 4.37 / 4.51 | 57.0 / 54.4 | 4.21, 56.7 | 62.5, 61.7 |
| tt | 8, 4 | 4.78 / 4.04 | 55.3 / 53.7 | 6.07, 62.3 | 82.1, 88.8 |
| tt | 9, 3 | 5.74 / 6.14 | 59.1 / 59.5 | 6.25, 62.5 | 85.2, 84.7 |
| ss_hot | 11, 4 | 4.09 / 4.11 | 54.4 / 54.3 | 4.43, 58.9 | 84.4, 86.8 |
| ss_hot | 12, 4 | 5.21 / 5.18 | 58.2 / 57.7 | 5.86, 62.2 | 98.8, 106.3 |
| ff_cold | 5, 3 | not read / 4.05 | not read / 51.0 | 3.82, 52.3 | 37.3, 38.9 |
| ff_cold | 6, 4 | 8.17 / 8.82 | 62.3 / 62.3 | 7.74, 63.9 | 82.4, 88.1 |

The slope that the model takes now follows the loop's within 9% on every band, and tt and ss_hot meet 4 to 7 MHz
and 50 deg. ff_cold does not: band 6 runs 14% faster than the model on the same block figures, so the trim fit
keeps code 4 there, and band 5's lock point (-40 ps) sits where the charge a cycle still bends, so its +10 ps
step does not come back within 1 ps in 60 cycles. On tt band 8 the loop is 21 to 33% slower than the model
although the slopes agree within 9%; the dump buffer's part in that is below.

4. The pfd's output stage, tried on the working tree of 2026-12-23 and not kept. With the committed pfd the
   lines rise in 90 ps and fall in 60 ps (20 to 80%) at ff_cold, so the shortest pulses peak at 1.5 to 1.6 V
   and upb falls 47 ps before up rises. Line drivers of 16/6 um (from 8/4), pre-drivers of 4/2 um (from 3/1.5)
   and the reset driver's pull-up at 2.5 um (from 2) give 44 to 53 ps edges at the rails, and the reset delay
   stays inside its row: 158.1, 214.8 and 292.2 ps at ff_cold, tt and ss_hot (the model bench's pfd deck),
   against 156, 208 and 286. The pfd-and-pump chain at ff_cold (code 4, `vctrl` held at 0.97 V) then runs
   from 47 to 71 uA a second of error between -100 and +60 ps, against 46 to 94, but its zero moves from
   about -5 to about -45 ps, and the lock-point slope over the DC current that the model bench measures
   falls from 1.85, 2.08 and 1.46 to 1.20, 1.29 and 0.83 (tt, ss_hot, ff_cold). The trim table refitted on
   those block figures takes codes 5 to 7, and `make loop-steps` on that tree read:

| Corner | Band, code | Bandwidth, +10 / -10 ps (MHz) | Phase margin (deg) | Model (MHz, deg) |
|---|---|---|---|---|
| tt | 7, 6 | 5.67 / 5.83 | 60.5 / 59.5 | 5.33, 60.9 |
| tt | 8, 5 | 2.88 / 4.02 | 54.1 / 53.7 | 5.05, 59.6 |
| tt | 9, 5 | 4.52 / 5.01 | 57.7 / 56.8 | 4.99, 59.0 |
| ss_hot | 11, 7 | 5.12 / 5.20 | 59.8 / 59.8 | 5.77, 62.4 |
| ss_hot | 12, 6 | 4.88 / 4.91 | 58.3 / 57.9 | 5.37, 60.7 |
| ff_cold | 5, 6 | 4.15 / 4.34 | 54.8 / 62.2 | 5.42, 59.5 |
| ff_cold | 6, 6 | not a figure / 6.47 | not a figure / 47.8 | 5.51, 59.9 |

   ss_hot held and ff_cold band 5 came back within 1 ps after both steps, but tt band 8 fell to 2.88 MHz
   after the +10 ps step, and ff_cold band 6 sat in a limit cycle at -33 ps: fb moved by about 1.5 ps with a
   period of nine cycles, the pump delivering 0.44 fC every ninth cycle and almost nothing between, so the
   +10 ps record read 34 MHz, which is no loop's figure. Not kept: tt lost its rows and ff_cold did not
   gain them.

## The dump buffer in the locked loop

Scratch copies of the tree of commit 71e3d71 first replaced the dump buffer by an ideal follower (`vdump` equal
to `vctrl`), and the loop gained 20 to 40% on tt band 8 and ff_cold band 5 (5.80 / 6.76 MHz against 4.78 / 4.04
on tt band 8, and 5.60 / 5.79 MHz with both steps read on ff_cold band 5). That pointed at the buffer's tracking
row, which the buffer misses (35 to 40 mV against 20). Copies of the tree of commit 62b32a3, not kept, then put
single-pole followers in its place, a transconductance into the buffer's own 8.6 pF, and ran the step bench's
code on ff_cold band 5 at code 3, saving `vdump`:

| Dump branch held by | Lock point (ps) | +10 ps step | -10 ps step (MHz, deg) |
|---|---|---|---|
| the drawn buffer | -40.1 | not read | 4.05, 51.0 |
| 2 mS into 8.6 pF | -32.2 | not read | 3.87, 56.1 |
| 8 mS into 8.6 pF (84 uA within 10 mV) | -31.2 | not read | 3.69, 54.6 |
| 30 mS into 8.6 pF | -29.6 | not read | 3.80, 57.3 |
| 86 mS into 8.6 pF (100 ps) | -26.4 | not read | 4.50, 50.9 |
| an ideal follower | -22.1 | 5.61, 57.1 | 5.79, 58.6 |

A follower that meets the tracking row several times over gives the loop nothing. What the ideal follower does
and no buffer can is follow `vctrl` through the pump event itself: the UP and DN pulses at lock are runts of
about 200 ps that peak at 1.5 to 1.75 V, the pump's output current swings by +-200 uA within them, and `vctrl`,
which carries about 0.7 pF, dips by 25 mV for about 150 ps. With the 30 mS follower `vdump` moves by only 6 mV in
that time, so every half-on steering switch joins the two nodes through the slice's source and sink. The buffer
is not what holds the loop back; the lock point is (below).

## Lock point against vctrl and code

The pump-event chain of the step bench (`vctrl` on the filter, the pfd and pump on transistors) places the lock
point, where the net charge a cycle is zero. Run at each band's own `vctrl` for every code (a script on
the working tree of 2026-12-23 on commit 62b32a3, not kept), it reads at ff_cold:

| Band (vctrl) | Code 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| 5 (0.980 V), lock point (ps) | -102.7 | -59.1 | -43.2 | -34.7 | -30.2 | -27.0 | -24.2 |
| 5, slope over the DC current | 0.49 | 0.77 | 1.17 | 1.36 | 1.46 | 1.46 | 1.53 |
| 6 (0.884 V), lock point (ps) | -19.0 | -10.8 | -7.9 | -6.5 | -5.4 | -5.0 | -4.4 |
| 6, slope over the DC current | 1.20 | 1.74 | 2.06 | 1.99 | 2.04 | 2.08 | 2.07 |

The up and down currents agree within 0.3% at both control voltages, so the 35 ps between the two bands at one
code (about 1.2 fC at code 3's DC current) is charge that the pump's switching leaves on `vctrl` and that
changes with `vctrl`: the steering switches' own charge, and through the switched nodes the dump buffer's
offset (with followers of no offset the lock point of band 5 at code 3 moved from -40 to -22 to -32 ps, table
above). Neither part was measured alone at each `vctrl`. The code moves the lock point as that charge over the
code's current. The slope follows the lock point along the pump's S-shaped charge
curve, from 1.17 of the DC current at -43 ps to 2.06 at -8 ps. Until attempt 6 the model bench measured it once
a corner, at code 5 on the band nearest vmid (1.46 at ff_cold), and the trim fit gave that one figure to every
band and code:
band 5 at code 3 then looked like 4.58 MHz and was 3.82 on its own slope, and band 6 at code 4 looked like 6.10
and was 7.74.

## Attempt 5: each band's code at its own lock point, and the bench's tolerance

Tried on commits 885439a and b4257cd and reverted. The script above ran for every band the search can end on
at the three corners, and the trim fit took each band's own slope for each code at 100 MHz, which moved band 5
from code 3 to 4, band 6 from 4 to 3, band 7 from 4 to 5 and band 11 from 4 to 5.

The step bench's own accuracy was checked on ff_cold band 5 at code 3 (scratch copies of commit 62b32a3):
4.05 MHz after the -10 ps step at the bench's 20 ps time step and default tolerances, 3.71 at a 10 ps time step,
3.74 with trtol=1 and 3.81 with reltol 1e-4. None of these runs brought the +10 ps record back. With the new
codes, band 5 at code 4 read 4.11 MHz at the default tolerance with the +10 ps record not back, so the settling
deck was given reltol 1e-4.

CI's run on a clean clone of commit 885439a then read every band at every corner inside 4 to 7 MHz and 50 deg:
tt bands 7, 8 and 9 at 5.27 / 5.38, 5.60 / 5.80 and 5.85 / 5.93 MHz, ss_hot bands 11 and 12 at 5.01 / 4.97
and 5.46 / 5.30, ff_cold bands 5 and 6 at 5.59 / 5.39 and 6.20 / 6.20, with 55.8 deg at least. It was not kept,
for three reasons:

- The model's bandwidth at a 60% reference high time rose to 7.6 MHz at tt, over 7, on band 7 at code 5. The
  trim fit does not look at the duty rows.
- The step bench took 5181, 3176 and 3697 CPU-s at tt, ss_hot and ff_cold, and CI took 67 minutes of wall
  time and 296 CPU-minutes, against 15 and 90.
- The host ran slow that day. The next clean-clone CI run, on commit a1a1c9c, whose code equals 62b32a3's, took
  49 minutes and 236 CPU-minutes, with the step bench at 3709, 2576 and 2736 CPU-s. Against that run the tighter
  tolerance cost the step bench 1.2 to 1.4 times its CPU. Even so, on the budget's 2-core machine, 2.5 times
  slower, CI would not finish within its 120 minutes.

What the rows still need:

- a trim fit that also holds the duty rows;
- a step bench accurate enough at a cost CI can carry;
- or a pump whose lock point does not move with `vctrl`.

## Attempt 6: the model and the trim fit at each band's own lock point, with the duty rows

Commit 05e173d, kept. Three changes:

- The model bench measures, for every band that the search can end on at 100 MHz, the lock point and the slope
  there at the band's own `vctrl` and trim code (`blockmeas.band_locks`), and the linear model takes that slope
  for that band and code (`Pump.band_locks`). `scripts/lock_slopes.py` (`make lock-slopes`) now runs the same
  measurement for every code on the committed block figures, so the trim fit and the model bench read the same
  slope at the same `vctrl`; attempt 5's script placed `vctrl` on the step bench's fitted ring and read band 8 at
  tt 5% steeper (1.87 against 1.78 at code 4).
- The trim fit takes, of the codes that meet 4 to 7 MHz and 50 deg at a 50, 40 and 60% reference high time at
  every corner, the one nearest 5.5 MHz, and the nearest of all codes where none does. Band 5 moved from code 3 to
  4, band 6 from 4 to 3, band 7 from 4 to 5, band 9 from 3 to 2 and band 11 from 4 to 5.
- The step bench runs its settling deck at reltol 1e-4 and starts `vint` at the level between pump events that
  the pump-event chain measures (`vctrl` less `vint`, about -5 mV), not at `vctrl`. Started at `vctrl`, the
  integrating path had first to carry the loop to its lock point: tt band 9 at code 2 swung out to +130 ps and
  was still 2.5 ps from its lock point at cycle 68, so its +10 ps record was not read (-10 ps: 4.18 MHz). With
  the preset it swung to +15 ps and settled within 0.5 ps by cycle 52 (scratch runs on the working tree of
  2026-12-23).

A 50 ps time step in place of 20 at reltol 1e-4 read ff_cold band 5 at 4.98 / 5.40 MHz against 5.59 / 5.39 and
took 408 CPU-s against 497 (scratch runs on the same tree, before the `vint` preset); the bench keeps 20 ps.

CI's run on a clean clone of commit 05e173d read every band inside 4 to 7 MHz and 50 deg:

| Corner | Band, code | Lock point (ps) | Bandwidth, +10 / -10 ps (MHz) | Phase margin (deg) | Model (MHz, deg) | Own slope over DC (model bench) |
|---|---|---|---|---|---|---|
| tt | 7, 5 | -36.8 | 5.31 / 5.38 | 58.7 / 59.0 | 5.23, 60.6 | 1.36 |
| tt | 8, 4 | -11.0 | 5.42 / 5.80 | 59.7 / 60.7 | 6.07, 62.3 | 1.78 |
| tt | 9, 2 | +12.7 | 4.25 / 4.18 | 50.8 / 51.9 | 4.26, 53.6 | 2.33 |
| ss_hot | 11, 5 | -27.5 | 5.02 / 4.96 | 58.6 / 58.9 | 5.32, 61.7 | 1.76 |
| ss_hot | 12, 4 | +0.6 | 5.48 / 5.30 | 58.7 / 58.4 | 5.86, 62.2 | 2.04 |
| ff_cold | 5, 4 | -30.1 | 5.66 / 5.39 | 55.5 / 58.3 | 5.33, 59.2 | 1.39 |
| ff_cold | 6, 3 | -3.4 | 6.17 / 6.20 | 57.9 / 59.0 | 6.20, 61.3 | 2.03 |

The three locked-loop rows are met. Band 9 at tt keeps only 0.8 deg and 0.18 MHz of margin; code 3 would sit at
5.9 MHz in the loop (attempt 5) but the model gives it 7.03 MHz at a 60% high time. What the model now shows and
the corner's one slope hid is that band 6 at ff_cold has no code that holds every row: code 2 gives 3.94 MHz and
48.3 deg at a 40% high time, code 3 7.02 MHz at 60%, over 7 by 0.3%, and that row stands in the pending list.
With the corner's one slope the same row read 6.75 MHz on code 4, where the loop ran at 8.2 to 8.8 MHz at a 50%
high time. The 60% duty row at tt fell from 7.6 MHz (attempt 5) to 6.54, since the model now reads band 7 at
its own slope.

The cost: the step bench took 1390, 897 and 1054 CPU-s at tt, ss_hot and ff_cold, and CI 19.5 minutes and 94.5
CPU-minutes, against 15 and 90 (the pending list's CI row).

What stays open: the model's 60% duty row on ff_cold band 6, which needs a pump whose charge per unit of phase
error does not double between the lock points of two neighbouring bands, and the settling agreement at ff_cold
(37.2% on band 6 at code 3).
