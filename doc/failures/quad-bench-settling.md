# Quadrature bench: coupling settling within the CPU budget

Each buffer's coupling capacitor settles to the level where the mean of its feedback voltage (a - b) is zero. With the present buffer this takes 10 to 12 ns of time constant at tt, and a sample's mismatch moves the settled level of each buffer by up to 15 mV. Near 0.1 deg of spacing follows from each millivolt of coupling error, so a run that simply waits needs about 50 ns more of ring, which more than doubles the CPU time of a sample.

The bench therefore runs twice. The first run picks the band from a probe of band 8 (clk0 rises 1 to 3), sets vctrl on it from rises 6 to 8, and lets the couplings settle until rise 14. The mean feedback voltage of each buffer, divided by a gain common to the four buffers (fitted to the drift between rises 10 to 12 and 12 to 14, 2 to 3), gives that buffer's remaining coupling error. The measured run then starts from the state of the ring, the buffers and the divider stage on clk0 with this error removed, and measures two cycles. Until the schedule taken for CI (below) the windows were rises 2 to 4, 7 to 9, 11 to 13 and 15 to 17, with one cycle skipped after the restart.

Five versions of this did not work as intended:

- The window means first came from `meas avg`, which read -23.4 mV where the waveform gives -8.8 mV on a 40 ps step. The bench now integrates a - b and a on 1 F instruments and takes differences at the window edges.
- The state was first taken without the first-stage outputs (b). One of them is always in the middle of its 300 ps edge, and restarted from its operating point it passes about 1 mV of charge through its feedback resistor. Samples read 0.13 to 0.16 deg high at tt, and at ss_hot the couplings still drifted by 3 mV in the measured run. The b nodes are now part of the state.
- The first run took 40 ps steps and the measured run 25 ps. At ff_cold the couplings settle to levels up to 2 mV apart on the two steps, so the Newton step aimed at the wrong level and one sample read 0.28 deg high. Both runs now take the same step.
- A control variable named `half` read the node of the divider stage with the same name, so every edge was measured at 0 V. Control variables in the bench now avoid node names.
- Steps of 25 ps were tried to save CPU time, but the figure moved by 0.2 deg over a later window. Moving the restart by 6 or 12 ps moved the figure by up to 0.21 deg at 25 ps and 0.25 deg at 24 ps, against 0.034 deg at 20 ps (tt samples 12 and 26, ss_hot and ff_cold sample 26). Both runs take 20 ps.

The bench against 150 ns runs of the same sample at the same band and vctrl, on the schematic ring (bench quad and a 150 ns deck of the same circuit, working tree of 2026-12-21):

| Sample | Corner | Bench (deg) | 150 ns run (deg) |
|---|---|---|---|
| seed 1 | tt | 6.741 | 6.784 |
| seed 3 | tt | 9.693 | 9.749 |
| seed 3 | ss_hot | 10.554 | 10.602 |
| seed 1 | ff_cold | 5.443 | 5.335 |

The 150 ns runs take 20 ps steps, so part of each difference is the bench's own step. The remaining drift of the couplings over the measured cycles is printed as `coupling_drift_mv`, and the bench fails above 3 mV. Over 30 samples on the schematic ring it stayed below 0.9 mV at tt and ss_hot and below 2.7 mV at ff_cold. On the extracted ring it stays below 0.6, 0.9 and 0.8 mV at tt, ss_hot and ff_cold.

The divider's first stage loads clk0 differently on alternate cycles, which moves the spacings by a few tenths of a degree from one cycle to the next. Every window in the bench spans an even number of cycles.

## CPU time

A sample took 10.6, 10.6 and 12.5 CPU-s at tt, ss_hot and ff_cold in CI's sign-off run on commit 6a7de7f, and about 8 is aimed at. We profiled the bench and tried shorter schedules. None reached the aim with the same figures, and the one taken later is given at the end.

Parsing the deck and expanding the kit's subcircuits cost 0.76 CPU-s, and the `reset` before the measured run 0.19 CPU-s. The rest is about 0.67 ms a Newton iteration. Every step sits at the 20 ps limit and takes 4.0 iterations at tt and 4.2 at ff_cold. One sample at tt (sample 26, 6245 iterations in all):

| Part of the run | Time points | Newton iterations |
|---|---|---|
| operating point | | 26 |
| probe of band 8, to rise 4.8 | 283 | 1116 |
| vctrl on the chosen band, to rise 9.8 | 313 | 1262 |
| coupling windows, to rise 17.8 | 500 | 2022 |
| operating point of the restart | | 569 |
| measured run, to rise 4.8 | 315 | 1250 |

The restart's operating point needs gmin stepping (569 iterations at tt sample 26, 595 at ff_cold sample 26), because the divider stage on clk0 must find a DC state of its own while clk0 is high. With seven of the divider's nodes (x, y, qbi, qi, qn, div2, div2b) added to the restart state it takes about 35 iterations.

Solver options gave little. A `reltol` of 2e-3 or 3e-3 saved 1 to 4% of the iterations, KLU gave no measurable gain, and `bypass=1` saved 2% at ff_cold sample 26 while it moved the figure by 0.03 deg and doubled the drift. The 25 ps step above saved only 6 to 14% of the iterations, since each step needed more of them.

The schedules below were run on 15 of signoff's samples (tt 1, 5, 12, 26, 30, ss_hot 2, 9, 23, 26, 30, ff_cold 3, 5, 14, 26, 30). Windows are given as clk0 rises, and every row except the first two carries the divider state into the restart.

| Probe, band window, coupling windows, skipped cycles | Newton iterations against the present bench | Largest difference (deg) | Largest drift (mV) |
|---|---|---|---|
| 2-4, 7-9, 11-13 and 15-17, 1 (present) | 1 | | 0.58 |
| 1-3, 6-8, 10-12 and 14-16, 0, without the divider state | 0.92 | 0.057 | 0.94 |
| 2-4, 7-9, 11-13 and 15-17, 1 | 0.92 | 0.016 | 0.75 |
| 2-4, 7-9, 11-13 and 15-17, 0 | 0.88 | 0.036 | 0.82 |
| 1-3, 6-8, 10-12 and 14-16, 0 | 0.84 | 0.067 | 0.92 |
| 1-3, 5-7, 9-11 and 13-15, 0 | 0.81 | 0.030 | 1.01 |
| 1-3, 6-8, 10-12 and 12-14, 0 | 0.77 | 0.055 | 1.64 |
| 1-3, 5-7, 9-11 and 11-13, 0 | 0.73 | 0.044 | 1.77 |
| 1-2, 5-7, 9-11 and 11-13, 0 | 0.73 | 0.056 | 1.74 |
| the same, restarted 5/8 of a period after a clk0 edge | 0.71 | 0.166 | 3.47 |

A band window that starts 1.2 cycles after the band step (rises 5 to 7) left the ring 1.5% fast at ff_cold sample 26, and a probe of one period picked another band on ff_cold sample 3. The last row failed the drift check on two samples.

The 1-3, 6-8, 10-12 and 12-14 schedule with the divider state was run on all 30 samples of each corner beside the present bench, one process each, so that both saw the same load:

| Corner | Worst, present and new (deg) | Mean, present and new (deg) | Largest difference (deg) | Largest drift, present and new (mV) | CPU a sample, present and new (s) |
|---|---|---|---|---|---|
| tt | 2.795, 2.806 | 1.252, 1.257 | 0.075 (sample 8) | 0.59, 1.32 | 6.28, 5.25 |
| ss_hot | 2.244, 2.262 | 1.142, 1.138 | 0.054 (sample 19) | 0.81, 2.05 | 6.02, 4.94 |
| ff_cold | 3.584, 3.573 | 1.530, 1.535 | 0.067 (sample 9) | 0.74, 1.35 | 7.84, 6.89 |

Run one after the other, the CPU ratios were 0.76, 0.82 and 0.89. The figures agree well within 0.05 deg, but at 0.8 to 0.88 of the present CPU a CI sample would still take about 8.5, 8.7 and 11 CPU-s. The fixed 0.95 CPU-s and four iterations a 20 ps step leave no schedule with a vctrl step, two coupling windows and a restart near the 0.64 that ff_cold needs, which would be about 14 clk0 cycles in all against the present 22.6.

Runs: bench quad through `signoff sim` with 30 samples on the extracted ring, and its variants through ngspice on the same samples' models and seeds, working tree of 2026-12-21.

### Schedule taken for CI

CI's budget later needed the saving, so the bench now runs the 1-3, 6-8, 10-12 and 12-14 schedule with no skipped cycle and with the divider state in the restart. Run beside the previous schedule on all 30 samples of each corner (bench quad through `signoff sim`, two jobs each, with three other benches on the machine, working tree of 2026-12-21):

| Corner | Worst, previous and new (deg) | Mean, previous and new (deg) | Largest difference (deg) | Largest drift, previous and new (mV) | CPU a sample, previous and new (s) |
|---|---|---|---|---|---|
| tt | 2.822, 2.817 | 1.255, 1.260 | 0.071 (sample 20) | 0.82, 1.13 | 9.87, 7.90 |
| ss_hot | 2.278, 2.287 | 1.143, 1.137 | 0.080 (sample 23) | 0.83, 1.84 | 11.01, 8.95 |
| ff_cold | 3.596, 3.603 | 1.529, 1.529 | 0.116 (sample 9) | 0.84, 1.63 | 11.80, 10.51 |

The worst sample of each corner moves by 0.01 deg at most, and single samples by up to 0.12 deg, which is the size of the bench's own difference from a 150 ns run. The drift stays under 2 mV against the 3 mV at which the bench fails.
