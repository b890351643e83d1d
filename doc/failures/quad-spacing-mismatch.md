# Quadrature spacing over mismatch

The quadrature row takes the worst spacing error of the four buffered phases over 30 mismatch samples, at most 4 deg at 800 MHz. With the first ring and buffers it failed at every corner. Run with the first version of bench quad, 30 samples of the kit's mismatch models, schematic ring (signoff sim with --schematic, working tree of 2026-12-21):

| Corner | Worst (deg) | Mean (deg) | Samples above 4 deg |
|---|---|---|---|
| tt | 11.08 | 5.45 | 20 |
| ss_hot | 11.22 | 5.82 | 23 |
| ff_cold | 9.74 | 4.67 | 15 |

Without mismatch the same bench read 0.02 deg at tt and ss_hot and 0.06 deg at ff_cold.

## Cause

Two parts add, and the buffers carry most of it:

- The first inverter of each buffer (n 1/0.15 um, p 2.8/0.15 um) was weak for the second stage it drives, so its output took about 300 ps an edge and crossed mid-supply near the peaks of its input (1.19 and 0.55 V of a 0.52 to 1.27 V swing at tt) rather than at its trip point. The delay of this slow edge follows the drive current, and the threshold sigmas of the two devices (about 20 and 9 mV) gave 8.3 ps rms of delay per buffer, or 3.4 deg rms on a spacing.
- The ring's own stages gave 1.37 deg mean and 3.77 deg worst over seeds 1 to 30 at tt with the buffers and divider stages held nominal, so they alone nearly fill the row. The main-stage nfets (nfet_01v8_lvt 10/0.3 um) carried most of this. On the three worst seeds they alone gave 3.37, 1.95 and 1.63 deg of the 3.77, 2.83 and 2.50 deg, the main-stage pfets 0.40 to 1.07 deg, and the latches 0.07 to 0.23 deg.

The split runs hold a part nominal by giving its devices mult = 1e12, which removes their mismatch term without changing the device or the draws of the others. These first splits used bench quad with the deck's own header (tt_mm models, .option seed = 1 to 30, working tree of 2026-12-21), whose samples are not the same draws as signoff's samples of the same number.

## Measured directions

Buffer first stages, each with 16 instances driven by the ring's tt waveform through 300 ohms and loaded as in the core, one or two seeds each, at tt (working tree of 2026-12-21). Input capacitance is bench/buffer.sp's figure at 800 MHz.

| First stage n, p (W/L, um) | Delay sigma (ps) | Power a buffer (uW) | Output duty (%) | Input capacitance (fF) |
|---|---|---|---|---|
| 1/0.15, 2.8/0.15 (first) | 8.3 | 276 | 50.5 | 7.2 |
| 2/0.3, 5.6/0.3 | 3.5 | 277 | 56.2 | |
| 3/0.15, 8.4/0.15 | 2.3, 2.5 | 312 | 51.8 | 17.5 |
| 4/0.2, 11.2/0.2 | 2.2 | 296 | 54.3 | |
| 5/0.15, 14/0.15 | 1.5 | 356 | 52.1 | 28.2 |

With the 5/0.15 stage, its own mismatch gives 1.4 ps and the second stage's 0.6 ps. Longer channels at the same W/L set the trip point higher and move the duty cycle.

Ring main-stage nfets, ring mismatch alone, on the six worst seeds of the first ring (25, 29, 19, 30, 5, 18) at tt, with band 8 at vmid from the same runs:

| Main-stage nfets (W/L, um) | Spacing error (deg) | Band 8 at vmid, tt (MHz) |
|---|---|---|
| 10/0.3, nf 2 (first) | 3.77, 2.83, 2.50, 2.39, 2.34, 2.22 | 880 |
| 20/0.3, nf 4 | 7.23, 4.28, 4.46, 7.47, 4.13, 7.47 | 848 |
| 14/0.42, nf 2 | 2.97, 2.24, 2.06, 2.13, 1.81, 2.16 | 818 |
| 16/0.5, nf 4 | 2.09, 1.78, 1.65, 1.65, 1.25, 1.63 | 754 |

Wider nfets at the same length make the ring more sensitive, not less. Longer nfets help, but 16/0.5 costs 14% of frequency (661 against 767 MHz on band 8 at ss_hot), which the extracted ring cannot spare.

## Repair

Both cells were changed:

- The buffer's first stage is n 5/0.15 um and p 14/0.15 um, with the p/n ratio of 2.8 kept. The kit's mismatch model gives these devices threshold sigmas near 6.0 and 4.0 mV, against 20 and 9 mV before, and the stronger stage gives b a fast edge into the second stage.
- The ring's main-stage nfets are 16/0.5 um with four fingers. The DAC's diode went from 7 to 5 units to give back the range that these nfets and the buffers' larger input took.

The coupling capacitor stays at 8 by 8 um. It is now about four times the load on node a, so a keeps 0.80 of the ring's swing. The buffer alone in bench/buffer.sp (`make bench`, working tree of 2026-12-21):

| Figure | Before, tt | After, tt | After, ss_hot | After, ff_cold |
|---|---|---|---|---|
| Input capacitance at 800 MHz (fF) | 7.2 | 28.2 | 29.4 | 24.9 |
| Duty cycle (%) | 50.6 | 51.1 | 51.7 | 51.5 |
| Rise and fall time, 10 to 90% (ps) | 120, 112 | 105, 97 | 139, 153 | 79, 68 |
| High-pass corner (MHz) | 18.7 | 41.0 | 31.2 | 45.7 |
| Power (uW) | 239 | 275 | 281 | 287 |

The four buffers draw 1.38 mW at tt in bench quad, against 1.09 mW before.

The larger input costs the ring speed. With the 7-unit DAC diode, band 8 at vmid on the schematic ring at ss_hot fell from 672 to 608 MHz when the buffers were resized (bench quad without mismatch), and the bench had to use band 15 at 1.0 V there. With the 5-unit diode the runs below use bands 8 and 9 at tt, 11 to 13 at ss_hot and 5 to 7 at ff_cold on the extracted ring, with vctrl between 0.85 and 1.01 V.

## Runs after the repair

Bench quad, 30 samples a corner, `signoff sim signoff/sparrow.toml quad --corner CORNER --samples 30 -j 2` with and without `--schematic` (working tree of 2026-12-21):

| Corner | Schematic ring, worst and mean (deg) | Extracted ring, worst and mean (deg) | Samples above 4 deg |
|---|---|---|---|
| tt | 2.25, 1.00 | 2.79, 1.26 | none |
| ss_hot | 2.01, 0.97 | 2.23, 1.13 | none |
| ff_cold | 3.19, 1.18 | 3.57, 1.53 | none |

The row holds at every corner. The margin is smallest at ff_cold on the extracted ring, 0.43 deg. These runs used a later schedule of the bench (each step one cycle earlier), which is not committed; CI's sign-off run on commit 6a7de7f, with the committed bench, read 2.80, 2.24 and 3.58 deg worst and 1.25, 1.14 and 1.53 deg mean on the extracted ring.

## What is left

Without mismatch the extracted ring already reads 0.81, 0.68 and 1.05 deg at tt, ss_hot and ff_cold, against 0.03, 0.01 and 0.10 deg for the schematic (bench quad without samples, working tree of 2026-12-21). In every case clk270 comes early, so the spacing from 180 to 270 is short and the one from 270 to 0 is long. Each phase node carries 21.8 fF in the extraction, but the coupling between neighbouring phases is not even:

| Phase nodes | Coupling (fF) |
|---|---|
| p0 and p90 | 3.90 |
| p90 and p180 | 3.90 |
| p180 and p270 | 4.16 |
| p270 and p0 | 2.02 |

The worst samples of the runs above were split in the same way, with signoff's own draws, the mismatch of one group of devices kept and every other device held nominal (the extracted ring's devices picked by model and size). The layout's own offset is in every split.

| Mismatch kept on | tt, sample 26 (deg) | ss_hot, sample 30 (deg) | ff_cold, sample 26 (deg) |
|---|---|---|---|
| everything (the sample's figure) | 2.79 | 2.23 | 3.57 |
| the ring's devices | 2.27 | 1.55 | 3.12 |
| the buffers' devices | 1.31 | 1.37 | 1.48 |
| main-stage pfets (pfet_01v8_lvt 20/0.35) | 1.67 | 1.16 | 2.37 |
| main-stage nfets (nfet_01v8_lvt 16/0.5) | 1.30 | 1.08 | 1.69 |
| latch nfets (nfet_01v8_lvt 10/0.3) | 0.81 | 0.64 | 1.05 |
| latch pfets (pfet_01v8_lvt 6/0.35) | 0.87 | 0.72 | 1.10 |

The ring's main-stage pfets now carry the largest share of the mismatch. The kit's model gives them a threshold sigma of 4.1 mV, against 1.9 mV for the main-stage nfets. The buffers add 0.4 to 0.7 deg to the layout's offset on these samples.

## Next step

The row holds, but with 0.43 deg to spare at ff_cold. The next steps, in order of the degrees they return:

- The ring's layout. The coupling of p270 and p0 should match that of the other neighbouring pairs, which ought to remove most of the 0.7 to 1.05 deg that the extracted ring shows without mismatch.
- The ring's main-stage pfets. More area there (at the present 20/0.35 um they alone gave 2.37 deg on the worst sample at ff_cold) is the largest device change left, and it moves the ring's tuning again.
- The buffer is not the next step. Its first stage alone adds well under 1 deg on the worst samples, and a larger one would load the ring further.
