# Quadrature bench: coupling settling within the CPU budget

Each buffer's coupling capacitor settles to the level where the mean of its feedback voltage (a - b) is zero. With the present buffer this takes 10 to 12 ns of time constant at tt, and a sample's mismatch moves the settled level of each buffer by up to 15 mV. Near 0.1 deg of spacing follows from each millivolt of coupling error, so a run that simply waits needs about 50 ns more of ring, which more than doubles the CPU time of a sample.

The bench therefore runs twice. The first run picks the band from a probe of band 8, sets vctrl on it, and lets the couplings settle for 24 clk0 cycles. The mean feedback voltage of each buffer, divided by its own gain (taken from the drift between cycles 14 to 16 and 22 to 24, near 2.6), gives that buffer's remaining coupling error. The measured run then starts from the state of the ring and buffers with this error removed.

Four versions of this did not work as intended:

- The window means first came from `meas avg`, which read -23.4 mV where the waveform gives -8.8 mV on a 40 ps step. The bench now integrates a - b and a - p on 1 F instruments and takes differences at the window edges.
- The state was first taken without the first-stage outputs (b). One of them is always in the middle of its 300 ps edge, and restarted from its operating point it passes about 1 mV of charge through its feedback resistor. Samples read 0.13 to 0.16 deg high at tt, and at ss_hot the couplings still drifted by 3 mV in the measured run. The b nodes are now part of the state.
- The first run took 40 ps steps and the measured run 25 ps. At ff_cold the couplings settle to levels up to 2 mV apart on the two steps, so the Newton step aimed at the wrong level and one sample read 0.28 deg high. Both runs now take 30 ps.
- A control variable named `half` read the node of the divider stage with the same name, so every edge was measured at 0 V. Control variables in the bench now avoid node names.

The bench against 150 ns runs of the same sample at the same band and vctrl, on the schematic ring (bench quad and a 150 ns deck of the same circuit, working tree of 2026-12-21):

| Sample | Corner | Bench (deg) | 150 ns run (deg) |
|---|---|---|---|
| seed 1 | tt | 6.741 | 6.784 |
| seed 3 | tt | 9.693 | 9.749 |
| seed 3 | ss_hot | 10.554 | 10.602 |
| seed 1 | ff_cold | 5.443 | 5.335 |

The 150 ns runs take 20 ps steps, so part of each difference is the bench's own step. The remaining drift of the couplings over the measured cycles is printed as `coupling_drift_mv`. It stays below 0.9 mV at tt and ss_hot and below 2.7 mV at ff_cold over 30 samples, and the bench fails above 3 mV.

The divider's first stage loads clk0 differently on alternate cycles, which moves the spacings by a few tenths of a degree from one cycle to the next. Every window in the bench spans an even number of cycles.
