# Loop bench: a record that fits the CPU budget and still compares settling

The loop bench compares the transistor loop with the model on two phase steps, and must fit 8 CPU-minutes a
corner. The transient costs about 20 ms a time point on this machine (4 Newton iterations of some 600
devices), and 50 points a ring period give 400 points a reference cycle, so a cycle costs about 8 CPU-s.
Looser tolerances (`reltol` 3e-3, `abstol` 1e-10, `vntol` 1e-5) saved 3 to 5%, 40 points a period moved the
phase error by 15 to 27 ps in 100 ns, and `bypass=1` broke the divider. The record is what can be cut.

- 76 cycles, step at cycle 36, settling within a tenth of the step (the first loop's bench): 690 to 750
  CPU-s at tt and ss_hot with six jobs on the machine. The loop's slow tail (a time constant near 100 ns) kept
  the model outside its band at the end of the record, and the settling agreement read 46% at tt.
- 54 cycles, step at cycle 14, settling within a fifth of the step: the first response had not settled when
  the step came. The preset `vctrl` from the ring's plateaus was 27 mV high at ss_hot (1% of frequency), and
  the loop started with that frequency error as well as the phase error. The plateaus now start from the
  settled bias after a 20 ns lead, which brought the preset to within 0.3 to 4.5 mV of where the loop settles,
  and the model's band curve is scaled to the locked loop's mean `vctrl`, so that it starts with the same
  frequency error as the transistors.
- 64 cycles, step at cycle 24, a fifth of the step: peak agreement 1.6, 2.5 and 15.9%, settling 11.9, 9.0 and
  528% at tt, ss_hot and ff_cold. The band is the lock window and lies right at the loops' overshoot (14 to
  28%): at ff_cold the transistors overshot the -1 ns step by 19% and settled at the first approach (41 ns),
  while the model overshot by 38% and settled only after it (255 ns). ff_cold ran on band 6 at 0.76 V there,
  near the bottom of the V-to-I's range, because the band came from one probe and the (8 + code) scaling; the
  band now comes from two probes (bands 4 and 12), which picked band 4 at 0.96 V.
- 56 cycles, step at cycle 14, 35% of the step: agreement within 14% at tt and ss_hot, but at ff_cold the
  start landed 1.9 ns late instead of 1 ns (the divider's first edge waits for a clk0 edge, in the loop and
  in the plateau run that measures its latency), the -1 ns step came 0.5 ns before the first response had
  settled, and only 31 cycles were held in lock at the end.

The bench now runs 60 cycles with the step at cycle 16 and reads settling within 35% of the step, above the
overshoot of either loop. Its figures are in the README.

Runs: `scripts/loop_bench.py` at each corner in `/work/runs/loop_*`, `loop2_*` to `loop8_*` and the 100 ns
profiles in `/work/runs/prof*`, working tree of 2026-12-21.
