# Results by bench

Each figure says where it comes from: the phase-domain model fitted to block benches, a schematic simulation
in ngspice, or a drawn block's extraction. The ring, pump slice, dump buffer, filter and clock generator are
drawn (`layout/`), and every bench that simulates them uses their extracted netlists; the PFD, divider stage,
clock buffer, bias cell and duty-cycle monitor are still schematics. The controller's figures come from its RTL
in Icarus. Each table names the run that made it, and tables of runs made before a block was drawn say so.

## Drawn blocks of the charge path

Each block is drawn by its own Magic script from the kit's device generators and judged on its own by
`signoff run signoff/CELL.toml`: DRC in the kit's KLayout deck and Magic's rules, netgen's LVS, capacitance
extraction and its locked row at the three corners on the extracted netlist. Figures from CI's sign-off run on
commit 420792e, where every check of the four passed, but for the pump slice's, which are from CI's sign-off run on
commit 6ae9900 after its buses were shielded (`doc/failures/cp_slice-switch-bus-coupling.md`).

| Block | Area (um2) | Wiring (fF) | Locked row | tt | ss_hot | ff_cold | Limit | Bench CPU (s) |
|---|---|---|---|---|---|---|---|---|
| `cp_slice` | 780.5 | 148 | up and down mismatch over 0.6 to 1.2 V (%) | 0.49 | 0.97 | 0.53 | at most 2 | 0.1 to 0.8 |
| `ugb` | 9578 | 817.3 | vdump offset from vctrl over the window (mV) | 2.87 | 5.46 | 3.42 | at most 10 | 35 to 44 |
| `sc_filter` | 9848 | 791.4 | proportional step left at the end of phi2 (%) | 1.66 | 1.30 | 2.01 | at most 5 | 41 to 43 |
| `nonoverlap` | 523.7 | 95.8 | smallest gap between phi1 and phi2 (ps) | 368.9 | 469.6 | 296.0 | at least 150 | 46 to 59 |

The filter's planted fault (one unit of Cint left off `vint`) is caught by its LVS. What each layout gets right
and the sizes that changed are in the scripts' comments and the schematics; the failure notes
(`doc/failures/cp_slice-*`, `ugb-layout-*`, `sc_filter-*`, `nonoverlap-drawn-phi2-width.md`) hold what went
wrong on the way.

## Whole loop on transistors

`make loop-full` runs the whole loop on transistors, the five drawn blocks extracted and the others as
schematics, from the operating band and `vctrl` with fb 1 ns late, for 100 reference cycles. The error falls
through zero within about 12 cycles, overshoots by about a third and comes within 2% of Tref of the offset
after 30 to 35 cycles, the slow tail being the filter's zero near 1.4 MHz.

| Corner | Run | Band, code | Locked cycles at the end | Static offset (ps) | Spur, clk0 (dBc) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | commit 104ae25 with documents uncommitted | 8, 4 | 66 | -47.1 | -56.0 | 5.36 | 1094 |
| ss_hot | commit 104ae25 with documents uncommitted | 12, 4 | 68 | -32.5 | -52.8 | 5.48 | 1013 |
| ff_cold | started on commit 104ae25, recorded as a1df5c9, whose circuits and scripts are the same | 6, 4 | 70 | -33.7 | -59.7 | 5.73 | 1379 |

The records are `doc/record/loop_full_CORNER.json`, and the lock transient at tt is `doc/plots/loop_full_tt.png`.
These runs predate the pump slice's shielded buses and the refitted trim table, and were not repeated on them.

## Ring layout

`make ring-gds` draws the ring with Magic from the kit's device generators, checks DRC and LVS through
`signoff run signoff/ring.toml`, and reruns the loop on the extracted ring. Magic's extraction writes every
finger and resistor segment as its own device, which made the ring three times slower to simulate than its
schematic; `scripts/reduce_extracted.py` merges them back to the schematic's 64 devices with all of the wiring
capacitance, and both configurations simulate that netlist. The reduced netlist agreed with Magic's own within
0.5% on `high_mhz` at the three corners.

| Figure | Value | Run |
|---|---|---|
| cell size | 166.0 x 68.5 um, 11371 um2 | CI's `signoff run signoff/ring.toml` on commit 4a16ef7 |
| DRC (kit's KLayout deck and Magic's full rules) | no violation | same run |
| LVS | 64 devices and 12 ports match | same run |
| wiring capacitance, extracted | 1049 fF in all; 21.8 to 21.9 fF on each phase node | same run |
| `ring_high`: band 15, `vctrl` 0.35 V under vdd, buffers as load (MHz) | 1132 (tt), 965 (ss_hot), 1275 (ff_cold), at least 800 | same run, extracted, 2.8 to 3.3 CPU-s a corner |
| layout fault (p0's latch gate on the p270 bus, `tests/faults/ring_latch_gate_crossed.patch`) | caught by LVS | same run |

The floorplan places the bias and V-to-I on the left, the band DAC in the middle and the two latched stages at
the right edge, where the four phases leave on equal-length metal-2 buses to evenly spaced ports. The DAC's
current sources are one unit device (10/1 um) in three rows with a dummy at each end, placed point-symmetric
about the b0 unit; the diode is 5 units, so a unit carries a fifth of the DAC reference. `doc/plots/ring_layout.png`
is rendered from the built GDS by `scripts/plot_layout.py` (`make doc/plots/ring_layout.png`, KLayout's
Python module).

## Model bench

`make model CORNER=tt` (or `ss`, `ff`) measures the blocks at the corner, fits the phase-domain model and runs
the cold start with the controller's RTL in Icarus through cocotb, with the fitted model as the analog side.
All figures in this table are from the model bench at each corner in CI's sign-off run on commit 05e173d, with
the ring, pump slice, dump buffer, filter and clock generator extracted.

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| lowest frequency in the control window (MHz) | 423.7 | 392.4 | 432.1 | at most 600 |
| highest frequency in the control window (MHz) | 1128 | 955.7 | 1296 | at least 800 |
| overlap of neighbouring bands (%) | 27.1 | 22.8 | 29.5 | at least 5 |
| control window from the pump's compliance (V) | 0.24 to 1.53 | 0.29 to 1.38 | 0.20 to 1.65 | |
| cold start to lock, 75 MHz, worst of eight seeded starts (us) | 4.38 | 4.30 | 4.13 | at most 5 |
| cold start to lock, 100 MHz, worst of eight seeded starts (us) | 3.57 | 3.30 | 3.33 | at most 5 |
| relock after a 2% reference step (us) | 0.80 | 0.70 | 0.72 | at most 1.5 |
| band and pump code of the worst cold start | 7, code 5 | 11, code 5 | 5, code 4 | |
| closed-loop bandwidth, hold included (MHz) | 5.22 | 5.31 | 5.52 | 4 to 7 |
| phase margin (deg) | 59.6 | 60.7 | 59.8 | at least 50 |
| highest bandwidth over the bands the search can end on at a 60% reference high time (MHz) | 6.54 | 6.20 | 7.02, band 6 at code 3; in the pending list | at most 7 |
| phase margin at a 40% reference high time (deg) | 54.0 | 55.6 | 54.0 | at least 50 (the project's own row) |
| integrated jitter, 10 kHz to 50 MHz (ps rms) | 3.46 | 3.03 | 3.45 | at most 12 (stretch 8) |
| of which ring, pump, filter (ps rms) | 3.40, 0.60, 0.27 | 2.97, 0.57, 0.24 | 3.38, 0.61, 0.30 | |
| CPU time of the bench (s) | 218 | 176 | 188 | 400 aimed at (a third of its 20-minute time-out) |

The linear model takes the pump's charge per unit of phase error about the loop's own lock point, which the
pump-event chain measures in a second short run with fb 10 ps either side of the lock point that the first run's
offset and slope place. The lock point moves with `vctrl` and the code, so the bench runs the chain again for
every band the search can end on at 100 MHz, at the `vctrl` where the band meets 800 MHz and at its trim code,
and the model takes that band's own slope at 100 MHz (1.36, 1.78 and 2.33 times the DC current on bands 7, 8 and
9 at tt, 1.76 and 2.04 on bands 11 and 12 at ss_hot, 1.39 and 2.03 on bands 5 and 6 at ff_cold); at 75 MHz it
keeps the corner's one figure, measured at code 5 on the band nearest vmid.
Both models carry two effects that the pump-event chain measures at each corner: the level of `vctrl` below
`vint` between pump events and the share of an event's charge that the next event
returns with the opposite sign. The echo divides the linear loop's gain by 1 + echo z^-1
(`doc/failures/loop-agreement-drawn-charge-path.md`).

The CPU times were read with the rest of the sign-off on the machine. The jitter takes
the reference as clean: only the ring, the pump and the filter contribute. The ring's part comes from .noise at
frozen points of its cycle and an impulse sensitivity function from charge kicks in one transient
(`doc/noise.md`).

The same bench on the schematic ring (`--schematic` on commit dc23598, no wire loads on the ring, same sizes) gave 466.5 and
1233 MHz at tt and 422.2 and 1035 MHz at ss_hot for the lowest and highest frequency, so the drawn ring runs
at 0.91 to 0.93 of its schematic. At ff_cold the schematic run stopped on its own check: band 0's tuning fit
left 0.52% rms against the 0.5% it accepts, so the schematic's tuning at ff_cold is not recorded.
`doc/plots/ring_tuning.png` (`make doc/plots/ring_tuning.png`, by `scripts/plot_tuning.py` on
`model/measured/`) gives every band's tuning, extracted and schematic, with the control window shaded.

The reset values of the trim table (`rtl/trim_table.svh`, `make trim`) are generated by `model/trim.py` from the
block figures of the three corners in `model/measured/`, the model bench's `blocks.json` at each corner (`make
model`) on commit 2cf03b6, whose block figures the CI run repeated, and from each band's own lock slopes there.
The loop locks where the pump's net charge a cycle is zero, and that point moves with `vctrl` and with the code,
so the pump's charge per unit of phase error differs from band to band at one corner
(`doc/failures/loop-lock-point-gain.md`). `make lock-slopes CORNER=...` (`scripts/lock_slopes.py`, outside CI:
722, 478 and 548 CPU-s at tt, ss_hot and ff_cold) measures, on the committed block figures, the lock point and
the slope there over the code's DC current for every band that the search can end on at 100 MHz and every code,
at the `vctrl` where the band meets 800 MHz on its curve, with the model bench's own pump-event chain, and writes
them to `model/measured/lock_slopes_CORNER.json` (working tree of 2026-12-23 on commit f35aaa6, whose circuits
are those of the sign-off). At 100 MHz the fit takes a band's own slope for each code, at 75 MHz the corner's one
figure. A band takes the code that meets 4 to 7 MHz and 50 deg at a 50, 40 and 60% reference high time at every
corner that reaches it, the one nearest 5.5 MHz among those, or the nearest where none does. Band 6 at ff_cold
has none: code 2 gives 3.94 MHz and 48.3 deg at a 40% high time, code 3 7.02 MHz at 60%, and it takes code 3.
The model bench repeats the measurement in CI for each reachable band at its trim code, and its rows take it.

## Loop bench

`make loop CORNER=tt` runs the closed loop in two parts on the drawn blocks, which the sign-off simulates
extracted.

- Settling run. The ring and the divide-by-8 are a behavioural oscillator (`bench/behavioural/vco_divider.spice`)
  fitted at the corner to the ring's own plateaus (frequency against `vctrl` on the chosen band, with the
  measured tuning pole and `vctrl` load); the pfd, clock generator, pump, filter and bias are transistors. It
  starts as the controller enters ACQUIRE with fb about 1 ns late, steps the reference by 1 ns at cycle 16 and by
  100 ps of either sign at cycles 50 and 65, and runs to cycle 80. The reference is placed on the clock
  generator's delay from the ref_d run, so the pump-event run goes beside it. The model runs on the same steps
  with the block figures measured at the same operating point, and the lock count and the agreement rows come
  from this run.
- Lock checks. The whole loop on transistors, the ring extracted, starts from the settling run's end state
  with fb 150 ps late of the settled offset in one check (11 comparisons) and 150 ps early in the other (5).
  Both give the count of clk0 edges between fb edges and the sign of the correction; the late one gives the
  spur from clk0's spectrum over its last eight locked cycles and the power. A run of the ring alone at the
  handed-over `vint` gives its frequency against 8 x fref.

All figures below are from the loop bench in CI's sign-off run on commit 05e173d.

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| band and pump code | 8, code 4 | 12, code 4 | 6, code 3 | |
| Kvco at the operating point (MHz/V), tuning pole (MHz) | 323, 109 | 263, 99 | 404, 117 | |
| settling run: first error, 1 ns step, 100 ps steps (ps) | 1015, -1144, -47, +79 | 1006, -1106, -32, +115 | 1039, -1068, -69, +118 | |
| settling run: cycles held in lock at the end | 52 | 52 | 52 | at least 32 |
| settling run: cycle slips | 0 | 0 | 0 | |
| settling run: static phase offset at the end (ps) | -37.5 | -15.6 | -18.3 | |
| settling run: model against the loop, peak, worse part (%) | 1.5 | 1.7 | 1.8 | at most 20 |
| settling run: model against the loop, settling, worse part (%) | 9.3 | 4.3 | 2.2 | at most 20 |
| settling run: the same after the 100 ps steps, peak and settling (%) | 1.1, 16.7 | 0.8, 18.9 | 3.1, 37.2 | at most 20 (the project's own rows) |
| ring at the handed-over `vint` against 8 x fref (%) | +0.29 | +0.21 | +0.36 | within 0.5 (the project's own row) |
| lock checks: clk0 edges between fb edges, furthest from 8 | 8 | 8 | 8 | exactly 8 (the project's own row) |
| lock checks: correction of the right sign, both checks | yes | yes | yes | yes (the project's own row) |
| lock checks: first error, late and early check (ps) | +123, -179 | +148, -151 | +141, -160 | |
| lock check: reference spur of clk0 over eight locked cycles (dBc) | -59.6 | -59.5 | -61.3 | at most -35 (stretch -45) |
| lock check: the 100 MHz tone of `vctrl` through Kvco (dBc) | -59.0 | -60.7 | -65.1 | |
| lock check: power at 800 MHz (mW) | 5.34 | 5.46 | 5.69 | at most 10, at tt |
| CPU time of the bench (s) | 209 | 191 | 271 | 480 aimed at |

The model's agreement rests on two effects that the pump-event chain measures and both models carry: `vctrl`
sits a few millivolts below `vint` between pump events, and each event returns a small share of the last one's
charge (`doc/failures/loop-agreement-drawn-charge-path.md`). The small-step settling at ff_cold misses. The pump's
charge per unit of phase error still varies with the error in the locked loop, and neither model follows that
across a 100 ps step; the miss stands in the pending list. `doc/plots/phase_steps_tt.png`
(`scripts/plot_loop.py`) was made from the earlier whole-transistor run on commit 0427571 and is kept as the
record of that run.

## Locked-loop step bench

`make loop-steps CORNER=tt` runs the sign-off's `loop_steps` bench. The bands that the search can end on at
100 MHz come from the controller's own rules (`model/trim.py`) applied to each band's frequency at vmid, probed
on the transistor ring only where the search asks for it. Each band then gets the settling run's split
(behavioural ring and divide-by-8 fitted to that band's plateaus about its lock point, everything else on
transistors with the drawn blocks extracted) at a 20 ps time step and a relative tolerance of 1e-4, with its own
pump code from the trim table. `vint` starts at the level between pump events that the pump-event chain measures
at the band's lock point, so that the loop starts near its locked state. The reference steps by +10 ps at cycle
70 and back at cycle 130. The closed loop is read from fb's response
over each 60-cycle record against where fb sat over the five cycles before the step, and the open loop as
L = H / (1 - H). A response that has not come back within 1 ps of the lock point by the end of its record is not
read, and the bench then fails. The pump's charge per unit of phase error at the lock point comes from the
meter on the pump's output at each step's first comparison. Its known-answer tests are in
`tests/test_measure.py` and `tests/test_loop_steps.py`.

Figures from the bench in CI's sign-off run on commit 05e173d:

| Corner | Band, code | Lock point (ps) | Bandwidth, +10 / -10 ps (MHz) | Phase margin (deg) | Model (MHz, deg) | Pump slope at lock, model's (uA) |
|---|---|---|---|---|---|---|
| tt | 7, 5 | -36.8 | 5.31 / 5.38 | 58.7 / 59.0 | 5.23, 60.6 | 80.1, 81.3 |
| tt | 8, 4 | -11.0 | 5.42 / 5.80 | 59.7 / 60.7 | 6.07, 62.3 | 83.6, 88.8 |
| tt | 9, 2 | +12.7 | 4.25 / 4.18 | 50.8 / 51.9 | 4.26, 53.6 | 54.6, 56.1 |
| ss_hot | 11, 5 | -27.5 | 5.02 / 4.96 | 58.6 / 58.9 | 5.32, 61.7 | 106.2, 108.0 |
| ss_hot | 12, 4 | +0.6 | 5.48 / 5.30 | 58.7 / 58.4 | 5.86, 62.2 | 101.1, 106.3 |
| ff_cold | 5, 4 | -30.1 | 5.66 / 5.39 | 55.5 / 58.3 | 5.33, 59.2 | 60.0, 60.3 |
| ff_cold | 6, 3 | -3.4 | 6.17 / 6.20 | 57.9 / 59.0 | 6.20, 61.3 | 63.4, 68.3 |

Every band at every corner meets 4 to 7 MHz and 50 deg in the locked loop; band 9 at tt keeps the least margin
(4.18 MHz, 50.8 deg), at the code that the trim fit takes because code 3 would run over 7 MHz at a 60% high time
in the model. The bench's model column (the linear model on that band's own block figures) lies within 9% of
the mean of the loop's two figures on every band, 7 to 9% above it on tt band 8 and ss_hot bands 11 and 12. At ff_cold the model bench's 60% duty
figure on band 6 at code 3 is 7.02 MHz, over 7, and no code holds that band (`doc/failures/loop-lock-point-gain.md`,
attempt 6); that row stands in the pending list. The bench took 1390, 897 and 1054 CPU-s at tt, ss_hot and
ff_cold in the CI run, two bands at a time.

## Quadrature

Bench `quad` runs the extracted ring and its four buffers, each loaded as in the core, at 800 MHz (band and
`vctrl` found by a probe at each corner) with the kit's mismatch models. A first run lets the buffers' coupling
settle for a few cycles and the measured run restarts from that state, so a sample costs seconds rather than
the 33 CPU-s of a run that waits for the coupling. It prints the worst departure of the four spacings of the
buffer outputs from 90 degrees; `tests/test_quad.py` checks the figure against a run 40 cycles longer.

| Samples of 30 | Worst (deg) | Mean (deg) | Limit | Run |
|---|---|---|---|---|
| tt, before the repair (buffers' first stage 1 and 2.8 um, ring nfets 10/0.3) | 11.08 | 5.45 | at most 4 | `signoff sim ... quad --samples 30 --schematic`, working tree of 2026-12-21 |
| ss_hot, before | 11.22 | 5.82 | at most 4 | same |
| ff_cold, before | 9.74 | 4.67 | at most 4 | same |
| tt, extracted ring after the repair | 2.80 | 1.25 | at most 4 | CI's sign-off run on commit 6a7de7f |
| ss_hot, extracted ring after the repair | 2.24 | 1.14 | at most 4 | CI's sign-off run on commit 6a7de7f (row `quadrature_corners`) |
| ff_cold, extracted ring after the repair | 3.58 | 1.53 | at most 4 | same run |

The bench now runs a shorter schedule, with the divider stage's state carried into the restart
(`doc/failures/quad-bench-settling.md`, section Schedule taken for CI). In CI's sign-off run on commit af4b574 the
worst sample reads 2.817, 2.287 and 3.603 deg and the mean 1.260, 1.137 and 1.529 deg at tt, ss_hot and ff_cold,
within 0.01 deg of the previous schedule's worst, and a sample took 8.1, 7.4 and 8.5 CPU-s on average with the
rest of the sign-off on the machine.

## Controller

| Row | Figure | Limit | Run |
|---|---|---|---|
| logic bench failures | 0 of 25 cases | 0 | the logic bench in CI's sign-off run on commit af4b574 (13.1 CPU-s) |
| logic bench cases | 25 | at least 8 | same run |
| unknown output bits after reset | 0 | 0 | same run |
| worst setup slack, slow Liberty (ss, 1.60 V, 100 C), 5% derate, routed (ns) | 0.269 | at least 0 | the flow bench in the same run (530 CPU-s, 424 s of wall time) |
| worst setup slack, fast Liberty (ff, 1.95 V, -40 C) (ns) | 1.314 | at least 0 | same run |
| worst hold slack, slow and fast (ns) | 0.103, 0.141 | at least 0 | same run |
| derate applied in the timing (%) | 5 | at least 5 | same run |
| route DRC and antenna violations | 0, 0 | 0 | same run |

The logic bench drives every register access through the C library (`sw/`), called from cocotb through ctypes,
and its 25 cases include one for each error code that the RTL and the model can produce (no oscillation, out of
range, no lock, a time-out, a reference outside 75 to 100 MHz, a null handle, a refused relock) and four for the
duty-cycle monitor's counter. `flow/sparrow_ctrl.tcl` takes the controller through the kit's stock OpenROAD flow
on sky130hd with the reference and `div16` at 125 MHz. Synthesis gives 1346 cells and 13618 um2, and the routed
block holds 17050 um2 of cells at 38% utilisation in a 215 x 215 um die, with six crossings, each into a `sync2`
(working tree of 2026-12-21, `tclsh flow/sparrow_ctrl.tcl`).

## Dump buffer and pump

| Row | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| pump code against its number of unit slices, worst of codes 2 to 7 (%) | 0.0005 | 0.018 | 0.0002 | at most 2 (the project's own row) | `bench/pump_code.sp`, CI's sign-off run on commit bad24e1 |
| `vdump` against `vctrl` through a 5 ns one-sided pulse at code 7 (mV) | 28.6 | 31.8 | 23.7 | at most 20 (the project's own row, out of reach) | `bench/ugb_track.sp`, same run |

## Duty-cycle monitor

All figures are from `bench/duty_mon.sp` on the schematic in CI's sign-off run on commit bad24e1 (43 to 47
CPU-s a run). The design is in `doc/duty_monitor.md`.

| Row | tt | ss_hot | ff_cold | Limit (the project's own rows) |
|---|---|---|---|---|
| resolution, worse of 800 and 600 MHz (%) | 0.5 | 0.5 | 0.5 | at most 1 |
| resolution over 10 mismatch samples at tt (%) | 0.5 to 1 | | | at most 1 |
| settling from `en` (reference cycles at 100 MHz) | 19 | 25 | 14 | at most 256 |
| ripple and kickback at the sampling edge (% of the period) | 0.051 | 0.024 | 0.091 | at most 0.2 |
| current at 800 MHz, supply and phases (uA) | 57.7 | 57.2 | 63.6 | at most 100 |
| supply current with `en` low (nA) | 2.2 | 42.8 | 0.43 | at most 1000 |
| load on each clock phase (fF) | 1.14 | 1.31 | 1.02 | at most 2.2 |
| decision after the reference edge (ns) | 0.65 | 0.91 | 0.43 | at most 2.5 |

## Faults

Four faults are planted by the sign-off's `faults` check, each a patch in `tests/faults/` applied to a copy, and
all four were caught in CI's sign-off run on commit bad24e1:

- the band search keeping the band on the wrong side of the target, caught by the logic bench's failures;
- the weight-4 pump slices wired to the weight-2 enable, caught by the pump weight bench (in the model bench it
  also pulls the bandwidth at tt from 5.20 to 1.71 MHz, the sign-off's fault run on commit e5e9b89);
- one input device of the duty monitor's 0/180 comparator drawn at its neighbour's width, caught by the
  monitor's resolution row;
- in the ring's layout the p0 column's latch gate dropped on the p270 bus, caught by the ring's LVS.

The three faults of the IP took 56 s of the run and the ring's 11 s. The flow reuses the global route's pin
access in the detailed router where every connected pin has a stored access point, and takes met1 at 40% of its
global route capacity, which moved the slow setup slack from 0.089 to 0.269 ns
(`doc/failures/flow-route-runtime.md`).

## CI

`.ci/run` on a clean clone of commit bad24e1 with an empty HOME exited 0 with SIGNOFF PASS for the ring and
SIGNOFF OPEN for sparrow, in 16.4 minutes of wall time and 86.9 CPU-minutes on this 8-core machine. The unit
tests then took 2.2 minutes before the sign-off started, so `make test` now runs them beside the sign-off. On a
clean clone of commit 806d650, which holds that change, `.ci/run` exited 0 with the same verdicts and the same
value of every row in 12.1 minutes of wall time and 75.1 CPU-minutes. In that run the loop bench took 391, 354
and 472 CPU-s at tt, ss_hot and ff_cold, the model bench 315, 303 and 325, the flow bench 597, a quadrature
sample 9.6, 6.6 and 8.6 on average and a run of the duty monitor's bench 39 to 43. A third run, on commit 5140763 after
small changes to the noise model's interface, the C library's guards and the datasheet script, gave the same
value of every row in 10.2 minutes of wall time and 65.7 CPU-minutes (loop bench 342, 327 and 419 CPU-s, model
bench 256, 264 and 274, flow bench 540 CPU-s and 376 s of wall time, a quadrature sample 7.6, 7.0 and 8.1 on
average, the duty monitor's bench 33 to 38 a run, the logic bench 14.8).

With the ring, pump slice, dump buffer, filter and clock generator drawn, CI's run on commit c5431e6 took 20.7
minutes of wall time and 117.4 CPU-minutes. Five changes brought it within its budget of 15 minutes and 90
CPU-minutes: jemalloc preloaded for every tool the Makefile runs (identical outputs, 8 to 40% less CPU time on
the larger decks), the flow's pin access computed once and met1's global route capacity cut (1021 to 426 CPU-s
on the same load), the model bench's cold starts in one co-simulation and its DC points without Newton's plain
start, the quadrature bench's shorter schedule, and the loop bench's independent decks run two at a time with
its settling run beside the pump-event run. `.ci/run` on a clean clone with an empty HOME then exited 0 with
SIGNOFF OPEN for sparrow and SIGNOFF PASS for the ring and the four drawn blocks in 10.7 minutes of wall time and
69.0 CPU-minutes on commit 34bd1c1, and in 13.0 minutes and 84.4 CPU-minutes on commit af4b574, with the models'
level and echo. The same work took up to 30% more CPU time on some runs of this machine than on others, so the
budget holds with little margin on a busy one. In the run on commit af4b574 the loop bench took 523, 472 and 692
CPU-s at tt, ss_hot and ff_cold, the model bench 266, 253 and 283, the flow 530, the quadrature bench 721 for its
90 samples and the duty monitor's bench 479 for its 13 runs.

The locked-loop step bench took CI past its budget. On commit 05e173d `.ci/run` on a clean clone with an empty
HOME exited 0 in 19.5 minutes of wall time and 94.5 CPU-minutes, against 15 and 90, of which the step bench took
56 (1390, 897 and 1054 CPU-s at tt, ss_hot and ff_cold, at the relative tolerance of 1e-4 that a 10 ps step
needs); its tt run, three bands two at a time, is the longest chain. The loop bench took 209, 191 and 271 CPU-s
and the model bench 218, 176 and 188 with each reachable band's own lock point. The budget row stays in the
pending list.

The runs for the findings of the design review are in `doc/review_runs.md`, the bring-up of the loop one
block at a time in `doc/loop_bringup.md`, the noise model and its results in `doc/noise.md`, the crossings of
the ranges in `doc/crossings.md`, and the review tables in `doc/design_review.rst`.
