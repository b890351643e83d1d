# Quadrature spacing over mismatch

The quadrature row takes the worst spacing error of the four buffered phases over 30 mismatch samples, at most 4 deg at 800 MHz. With the present ring and buffers it fails at every corner. Run with bench quad, 30 samples of the kit's mismatch models, schematic ring (signoff sim with --schematic, working tree of 2026-12-21):

| Corner | Worst (deg) | Mean (deg) | Samples above 4 deg |
|---|---|---|---|
| tt | 11.08 | 5.45 | 20 |
| ss_hot | 11.22 | 5.82 | 23 |
| ff_cold | 9.74 | 4.67 | 15 |

Without mismatch the same bench reads 0.02 deg at tt and ss_hot and 0.06 deg at ff_cold.

## Cause

Two parts add, and the buffers carry most of it:

- The first inverter of each buffer (n 1/0.15 um, p 2.8/0.15 um) is weak for the second stage it drives, so its output takes about 300 ps an edge and crosses mid-supply near the peaks of its input (1.19 and 0.55 V of a 0.52 to 1.27 V swing at tt) rather than at its trip point. The delay of this slow edge follows the drive current, and the threshold sigmas of the two devices (about 20 and 9 mV) give 8.3 ps rms of delay per buffer, or 3.4 deg rms on a spacing.
- The ring's own stages give 1.37 deg mean and 3.77 deg worst over seeds 1 to 30 at tt with the buffers and divider stages held nominal, so they alone nearly fill the row. The main-stage nfets (nfet_01v8_lvt 10/0.3 um) carry most of this. On the three worst seeds they alone give 3.37, 1.95 and 1.63 deg of the 3.77, 2.83 and 2.50 deg, the main-stage pfets 0.40 to 1.07 deg, and the latches 0.07 to 0.23 deg.

The split runs hold a part nominal by giving its devices mult = 1e12, which removes their mismatch term without changing the device or the draws of the others. They use bench quad with the deck's own header (tt_mm models, .option seed = 1 to 30, working tree of 2026-12-21), whose samples are not the same draws as signoff's samples of the same number.

## Measured directions

Buffer first stages, each with 16 instances driven by the ring's tt waveform through 300 ohms and loaded as in the core, one or two seeds each, at tt (working tree of 2026-12-21). Input capacitance is bench/buffer.sp's figure at 800 MHz.

| First stage n, p (W/L, um) | Delay sigma (ps) | Power a buffer (uW) | Output duty (%) | Input capacitance (fF) |
|---|---|---|---|---|
| 1/0.15, 2.8/0.15 (present) | 8.3 | 276 | 50.5 | 7.2 |
| 2/0.3, 5.6/0.3 | 3.5 | 277 | 56.2 | |
| 3/0.15, 8.4/0.15 | 2.3, 2.5 | 312 | 51.8 | 17.5 |
| 4/0.2, 11.2/0.2 | 2.2 | 296 | 54.3 | |
| 5/0.15, 14/0.15 | 1.5 | 356 | 52.1 | 28.2 |

With the 5/0.15 stage, its own mismatch gives 1.4 ps and the second stage's 0.6 ps. Longer channels at the same W/L set the trip point higher and move the duty cycle.

Ring main-stage nfets, ring mismatch alone, on the six worst seeds of the present ring (25, 29, 19, 30, 5, 18) at tt, with band 8 at vmid from the same runs:

| Main-stage nfets (W/L, um) | Spacing error (deg) | Band 8 at vmid, tt (MHz) |
|---|---|---|
| 10/0.3, nf 2 (present) | 3.77, 2.83, 2.50, 2.39, 2.34, 2.22 | 880 |
| 20/0.3, nf 4 | 7.23, 4.28, 4.46, 7.47, 4.13, 7.47 | 848 |
| 14/0.42, nf 2 | 2.97, 2.24, 2.06, 2.13, 1.81, 2.16 | 818 |
| 16/0.5, nf 4 | 2.09, 1.78, 1.65, 1.65, 1.25, 1.63 | 754 |

Wider nfets at the same length make the ring more sensitive, not less. Longer nfets help, but 16/0.5 costs 14% of frequency (661 against 767 MHz on band 8 at ss_hot), which the extracted ring cannot spare.

## Status

Neither cell has been changed yet. The ring's stages must change before any buffer can meet the row with margin, and that change also moves the ring's tuning range.
