# sparrow-lock

sparrow-lock is the transmit clock IP of a forwarded-clock die-to-die link on SKY130 at 1.8 V. It is a
charge-pump ring PLL that multiplies a 75 to 100 MHz reference by eight to give four phases at 600 to
800 MHz. The loop-filter resistor is a switched capacitor clocked by the reference, and the pump current
comes from a switched-capacitor reference clocked by the same edge, so the loop bandwidth follows capacitor
ratios and the reference rather than a poly resistor.

```
               phi1, phi2 ───────────────────┐
         ┌─────┐                             ▼
 ref ──┬►│ NOC │ ref_d ┌─────┐ up, dn ┌──────────────┐ vctrl ┌────────────┐ 4 phases ┌─────────┐
       │ └─────┘ ─────►│ PFD ├───────►│ CP 1:2:4,UGB │──────►│ ring + DAC ├─────────►│ buffers ├─► clk0..clk270
       │          fb ─►│     │        │ SC filter    │       └─────▲──────┘          └────┬────┘
       │               └──┬──┘        └──────▲───────┘             │ band[3:0]            │ clk0
       │          lock_ok │           pump bias                    │                 ┌────▼─────┐
       └──► bias ─────────┼──────────────────┘                     │                 │ TSPC /8  ├─► fb
                          ▼                                        │                 │ TSPC /2  ├─► div16
                      controller (ref clock) ── band, trim, hold, loop_en, div_rstb ─┘  └──────────┘
```
## Results

Each figure says where it comes from: the phase-domain model fitted to block benches, a schematic simulation
in ngspice, or the drawn ring's extraction. The ring is drawn (`layout/ring.tcl`) and every bench that
simulates it uses its extracted netlist; the other blocks are still schematics with estimated wire loads. The
controller's figures come from its RTL in Icarus. Each table names the run that made it.

### Ring layout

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

### Model bench

`make model CORNER=tt` (or `ss`, `ff`) measures the blocks at the corner, fits the phase-domain model and runs
the cold start with the controller's RTL in Icarus through cocotb, with the fitted model as the analog side.
All figures in this table are from the model bench on the extracted ring at each corner in CI's sign-off run
on commit 4a16ef7.

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| lowest frequency in the control window (MHz) | 423.7 | 392.4 | 432.1 | at most 600 |
| highest frequency in the control window (MHz) | 1128 | 955.5 | 1296 | at least 800 |
| overlap of neighbouring bands (%) | 27.2 | 22.7 | 29.6 | at least 5 |
| control window from the pump's compliance (V) | 0.25 to 1.54 | 0.29 to 1.38 | 0.20 to 1.68 | |
| cold start to lock, 75 MHz (us) | 4.03 | 4.06 | 3.37 | at most 5 |
| cold start to lock, 100 MHz (us) | 3.30 | 2.74 | 3.09 | at most 5 |
| relock after a 2% reference step (us) | 0.73 | 0.74 | 0.70 | at most 1.5 |
| band and pump code after the cold start | 7, code 6 | 11, code 7 | 5, code 5 | |
| closed-loop bandwidth, hold included (MHz) | 5.22 | 4.69 | 5.47 | 4 to 7 |
| phase margin (deg) | 58.8 | 58.3 | 58.8 | at least 50 |
| integrated jitter, 10 kHz to 50 MHz (ps rms) | 3.53 | 3.35 | 3.55 | at most 12 (stretch 8) |
| of which ring, pump, filter (ps rms) | 3.43, 0.78, 0.28 | 3.23, 0.84, 0.26 | 3.44, 0.84, 0.30 | |
| CPU time of the bench (s) | 313 | 303 | 334 | 400 aimed at (a third of its 20-minute time-out) |

The CPU times were read with the rest of the sign-off and two other ngspice jobs on the machine. The jitter takes
the reference as clean: only the ring, the pump and the filter contribute. The ring's part comes from .noise at
frozen points of its cycle and an impulse sensitivity function from charge kicks in one transient
(`doc/noise.md`).

The same bench on the schematic ring (`--schematic` on commit dc23598, no wire loads on the ring, same sizes) gave 466.5 and
1233 MHz at tt and 422.2 and 1035 MHz at ss_hot for the lowest and highest frequency, so the drawn ring runs
at 0.91 to 0.93 of its schematic. At ff_cold the schematic run stopped on its own check: band 0's tuning fit
left 0.52% rms against the 0.5% it accepts, so the schematic's tuning at ff_cold is not recorded.
`doc/plots/ring_tuning.png` (`make doc/plots/ring_tuning.png`, by `scripts/plot_tuning.py` on
`model/measured/`) gives every band's tuning, extracted and schematic, with the control window shaded.

The reset values of the trim table (`rtl/trim_table.svh`) are generated by `model/trim.py` from the block
figures of the three corners in `model/measured/`, the model bench's `blocks.json` at each corner on commit
dc23598, whose block figures the CI run repeated.

### Loop bench

`make loop CORNER=tt` takes the specification's two runs in place of one long run of the whole transistor
loop, which cost 568 to 795 CPU-s a corner before the ring was drawn.

- Settling run. The ring and the divide-by-8 are a behavioural oscillator (`bench/behavioural/vco_divider.spice`)
  fitted at the corner to the ring's own plateaus (frequency against `vctrl` on the chosen band, with the
  measured tuning pole and `vctrl` load); the pfd, nonoverlap, pump, filter and bias are transistors. It
  starts as the controller enters ACQUIRE with fb about 1 ns late, steps the reference by -1 ns at cycle 16
  and runs to cycle 60. The model runs on the same steps, and the lock count and the agreement rows come from
  this run.
- Lock check. Ten reference cycles of the whole loop on transistors, with the extracted ring, start in lock from
  the settling run's end state with fb about 150 ps late. They give the count of clk0 edges between fb edges,
  the sign of the correction (UP wider than DN, `vint` rising, the error shrinking), the spur and the power.

The spur is the 100 MHz tone of `vctrl` at the settled offset, through the fitted Kvco and tuning pole; the
plain clk0 spectrum over ten cycles holds the correction pulses and is printed beside it
(`doc/failures/loop-check-spur.md`). All figures below are from the loop bench in CI's sign-off run on commit
4a16ef7 (extracted ring).

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| band and pump code | 8, code 6 | 12, code 7 | 6, code 5 | |
| Kvco at the operating point (MHz/V), tuning pole (MHz) | 323, 109 | 263, 99 | 404, 117 | |
| settling run: first error, step (ns) | 1.00, -1.27 | 1.00, -1.22 | 1.00, -1.29 | |
| settling run: cycles held in lock at the end | 37 | 37 | 36 | at least 32 |
| settling run: cycle slips | 0 | 0 | 0 | |
| settling run: static phase offset at the end (ps) | -25.0 | +7.2 | -66.2 | |
| settling run: model against the loop, peak, worse sign (%) | 2.9 | 3.1 | 3.1 | at most 20 |
| settling run: model against the loop, settling, worse sign (%) | 12.4 | 9.6 | 9.7 | at most 20 |
| lock check: clk0 edges between fb edges, furthest from 8 | 8 | 8 | 8 | exactly 8 (the project's own row) |
| lock check: correction of the right sign | yes | yes | yes | yes (the project's own row) |
| lock check: first error, UP minus DN width in the first cycles (ps) | 159, 363 | 161, 402 | 156, 359 | |
| lock check: reference spur at the settled offset (dBc) | -52.3 | -54.2 | -49.0 | at most -35 (stretch -45) |
| lock check: spur of clk0 over the ten cycles (dBc) | -45.8 | -49.7 | -42.9 | |
| lock check: power at 800 MHz (mW) | 5.27 | 5.39 | 5.66 | at most 10, at tt |
| CPU time of the bench (s) | 383 | 351 | 452 | 480 aimed at |

The earlier loop bench's spur of -48.5 dBc at tt was read on a window that still held the tail of the step.
Power rose from 4.5 to 5.3 mW at tt with the repaired buffers (1.37 mW for the four at 800 MHz, against 1.09).
`doc/plots/phase_steps_tt.png` (`scripts/plot_loop.py`) was made from the earlier whole-transistor run on commit
0427571 and is kept as the record of that run.

### Quadrature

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

A sample took 10.6, 10.6 and 12.5 CPU-s on average at tt, ss_hot and ff_cold in that run, with the rest of the sign-off
on the machine. The whole of `.ci/run` on a clean clone of commit 6a7de7f with an empty HOME took 15.0 minutes of
wall time and 66.9 CPU-minutes on this 8-core machine, and ended in SIGNOFF PASS for the ring and SIGNOFF OPEN for
sparrow. The model and loop tables come from the run on 4a16ef7, which gave the same figures; in the run on
6a7de7f, with the 90 quadrature samples and another job on the machine, the loop bench took 470, 431 and 570 CPU-s
and the model bench 369, 349 and 416 CPU-s (`signoff/pending`).

### Controller and dump buffer

| Row | Figure | Limit | Run |
|---|---|---|---|
| logic bench failures | 0 of 17 cases | 0 | the logic bench in CI's sign-off run on commit 4a16ef7 |
| logic bench cases | 17 | at least 8 | same run |
| unknown output bits after reset | 0 | 0 | same run |
| pump code against its number of unit slices, worst of codes 2 to 7 (%) | 0.0005 (tt), 0.018 (ss_hot), 0.0002 (ff_cold) | at most 2 (the project's own row) | `bench/pump_code.sp` at each corner, same run |
| `vdump` against `vctrl` through a 5 ns one-sided pulse at code 7 (mV) | 30.9 (tt), 35.6 (ss_hot), 26.4 (ff_cold) | at most 20 (the project's own row) | `bench/ugb_track.sp` at each corner, same run |

Three faults are planted by the sign-off's `faults` check, each a patch in `tests/faults/` applied to a copy:
the band search keeping the band on the wrong side of the target (caught by the logic bench's failures), the
weight-4 pump slices wired to the weight-2 enable (caught by the pump weight bench; in the model bench it also
pulls the bandwidth at tt from 5.20 to 1.71 MHz), and in the ring's layout the p0 column's latch gate dropped
on the p270 bus (caught by the ring's LVS).

The runs for the findings of the design review are in `doc/review_runs.md`, the bring-up of the loop one
block at a time in `doc/loop_bringup.md`, the noise model and its results in `doc/noise.md`, and the review
tables in `doc/design_review.rst`.

The rows of the specification that are not met or not built yet are listed, with their reasons, in
`signoff/pending`.

## Running it

Every command sets up what it needs (a Python environment from `requirements.txt`) on a fresh machine with
the EDA tools listed below.

```
make model CORNER=tt    # block benches, model fit, cold start with the RTL; ss is ss_hot, ff is ff_cold
make loop CORNER=tt     # the settling run and the ten-cycle lock check, with the model beside them
make ring-gds CORNER=tt # draw the ring, DRC, LVS and extraction, then the loop on the extracted ring
make doc/plots/ring_layout.png PYTHON_EXE=...   # the layout plot, by KLayout's Python module
make doc/plots/ring_tuning.png                  # tuning of every band, extracted and schematic
make logic              # the controller's cocotb bench on Icarus around the phase-domain model
make bench DECK=bench/NAME.sp CORNER=tt   # one block bench at one corner, in build/runs/
make test               # unit tests, then the sign-off run and the pending list
```

## Tools

The project needs ngspice 45, xschem, Magic (which draws the ring), the SKY130 PDK under `$PDK_ROOT`
(sky130A), Icarus Verilog (`iverilog` and `vvp`), Yosys with `read_slang` for the synthesis check of the
controller, and `signoff`, the project's sign-off command, which runs the DRC (KLayout and Magic), netgen's LVS
and the extraction itself. The layout plot needs KLayout's Python module. `signoff run signoff/ring.toml`
judges the drawn ring (kind analog) and `signoff run signoff/sparrow.toml` every row of the specification, at
the typical, slow and fast corners. Only SIGNOFF PASS, the last line of its output, is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

The Python packages (NumPy, SciPy, cocotb, pytest, Matplotlib) are served from PyPI and pinned in
`requirements.txt`. `.ci/run` installs them, and Icarus from Debian's packages where the machine has none.

## Registers

| Address | Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | ID | 31:0 | id | RO | 0x5350_4C01 | block identity and version |
| 0x04 | CTRL | 0 | enable | RW | 0 | starts the sequence from OFF; clearing it returns to OFF from any state |
| | | 1 | relock | W1P | 0 | relock with the band held, from ACQUIRE or LOCKED; reads 0 |
| | | 2 | full_search | W1P | 0 | new band search from any enabled state; from FAIL it restarts at BIAS_WAIT; reads 0 |
| 0x08 | STATUS | 2:0 | state | RO | 0 | 0 OFF, 1 BIAS_WAIT, 2 SEARCH, 3 ACQUIRE, 4 LOCKED, 5 RELOCK, 6 FAIL |
| | | 3 | locked | RO | 0 | state is LOCKED |
| | | 4 | lol | W1C | 0 | sticky loss of lock, also set when an acquisition fails |
| | | 5 | cal_done | RO | 0 | set when ACQUIRE starts on a chosen band, cleared when a new search starts or the loop is disabled |
| | | 6 | fail | RO | 0 | state is FAIL |
| | | 9:8 | cause | RO | 0 | 1 no oscillation, 2 out of range, 3 no lock |
| 0x0C | BAND | 3:0 | band | RO | 8 | band driven to the ring |
| | | 6:4 | pump_code | RO | 0 | pump code driven to the slices (0 in OFF) |
| | | 11:8 | override_band | RW | 0 | band used when override is set |
| | | 12 | override | RW | 0 | skip the search and use override_band |
| 0x10 | TRIM_LOW | 4n+2:4n | trim[n] | RW | table | pump code for band n, n = 0 to 7 |
| 0x14 | TRIM_HIGH | 4n+2:4n | trim[n+8] | RW | table | pump code for band n + 8 |
| 0x18 | PUMP_WAIT | 9:0 | pump_wait | RW | 128 | reference cycles from `bias_en` before ACQUIRE may start |
| 0x1C | BIAS_WAIT | 7:0 | bias_wait | RW | 16 | reference cycles spent in BIAS_WAIT |
| 0x20 | COUNT | 6:0 | count | RO | 0 | reference cycles in the last window of 16 `div16` periods (32 at target, 127 on a time-out) |
| 0x24 | LOCK_TIME | 15:0 | lock_time | RO | 0 | reference cycles from the enable to the first LOCKED, saturating |


W1P bits act for one cycle when written with 1. The bus, the sequence of states and the use of the wait registers from software are in `doc/registers.md`.

## Database

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `spice/` | hand-written levels above the leaves: `charge_pump`, `divider`, `sparrow_core` |
| `layout/` | `ring.tcl`, the Magic script that draws the ring |
| `rtl/` | the controller, one SystemVerilog module a file, and the generated trim table |
| `model/` | the phase-domain model: block figures, linear sampled loop, event model, noise, trim table, co-simulation |
| `model/measured/` | block figures of each corner from the model bench on the extracted ring, the trim table's inputs, and in `schematic/` those of the schematic ring (generated) |
| `bench/` | plain ngspice decks, one per block bench, and the behavioural loop |
| `bench/behavioural/` | behavioural models of each leaf, used only to bring the loop up one block at a time |
| `scripts/` | deck runner, block measurements, the model, loop and logic benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the register notes, the review tables and the failure notes |
| `tests/` | unit tests; `tests/logic/` the controller's cases, `tests/cases/` inputs written here, `tests/faults/` the planted faults |
