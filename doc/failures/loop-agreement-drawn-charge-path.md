# Loop bench: the model settles faster than the drawn charge path

With the pump slice, dump buffer, filter and clock generator drawn, and the trim table refitted to pump code 4, the settling run and the model part on the 1 ns steps. At tt the transistor loop's fb closes on the reference at about 93 ps a cycle for the first ten cycles, and the model at about 124 ps, so the settling-time agreement reads 23.8% at tt and 27.6% at ff_cold against the 20% of the specification (18.9% at ss_hot). The same bench before the four blocks were drawn, on commit 806d650, read 12.8, 12.0 and 11.4%.

Runs: `signoff sim signoff/sparrow.toml loop` at each corner on the tree of commit 1769288 (`build/signoff/lead_loop_*`), and a copy of the tt settling deck at a 100 ps step and with the pump's bias held by sources (`/tmp` copies, working tree of 2026-12-21).

## What was ruled out

- The settling run's 1 ns time step. At 100 ps the first fourteen errors moved by 11 ps at most.
- The pump bias drifting under the correction. `vbp_cp` rises and `vbn_cp` falls by about 6.5 mV in the first 60 ns, but holding both with ideal sources at their settled values left the rate at 93 to 97 ps a cycle.
- The pump's charge and the held step. In the loop the held step on `vctrl` is 50 to 54 mV for a 913 ps error and lasts to about 6.2 ns after `ref_d`, as the block measurement's isolated 1 ns packet gives (52.4 mV, hold 6.24 ns). Taking the proportional path's area over the cycle instead of the held step times the hold changed the hold by 2% and the agreement from 23.8 to 22.8%.
- The model's charge handling of the repair of the review (the measured charge per unit of error near lock and for large errors, and the residual through phi2). With the DC currents in its place the agreement is 27.8%.

## What was found

Between pump events the settling run's `vctrl` sits 4.5 to 6.3 mV below `vint` during acquisition and 2.2 to 3.0 mV below at lock, where both models hold `vctrl` at `vint`. The block measurement's pump-event chain shows the same level, 4.2 to 5.6 mV below from the first phi2 on, whatever the packet (loop bench at tt, tree of commit 104ae25), so it can be measured there. Over the cycle that lowers the ring's mean frequency by about 1.5 MHz at 323 MHz/V, about half of the difference in rate. The cause of the level is not yet separated: the plate exchange with the drawn filter's own parasitics and the load that the drawn slices put on `vctrl` (about 13 fF of wiring each, against the 3 fF that the filter's Cp2 was sized with for the schematic slices) are the two candidates.

## Attempts

Each attempt was judged by the model's per-cycle error against the settling run's, as root mean square over the four parts of the record (cycles 0 to 13 after the 1 ns late start, 14 to 47 after the 1 ns early step, 48 to 62 and 63 to 77 after the 100 ps steps), besides the rows. The figures of attempts 1 and 2 and of the ablations below come from the model rerun on the saved decks and logs of the loop bench at each corner, whose settling runs and lock checks do not depend on the model. Those of attempt 3 are from the bench itself, whose other 52 figures are unchanged to the last digit at the three corners. The ablation of the echo without the level used chains of our own whose fb sat 0.1 ps from the bench's at ss_hot and ff_cold.

| Model | Corner | agree_settle | agree_small_settle | agree_peak | agree_small_peak | rms error by part (ps) |
|---|---|---|---|---|---|---|
| as committed | tt | 21.57% | 7.195% | 8.376% | 0.949% | 137, 69, 10.5, 8.2 |
| | ss_hot | 15.16% | 7.592% | 8.147% | 1.936% | 83, 27, 15.2, 11.8 |
| | ff_cold | 27.57% | 60.65% | 11.76% | 3.154% | 190, 49, 15.8, 19.8 |
| 1, level after phi2 | tt | 23.08% | 6.992% | 2.792% | 0.816% | 66, 82, 11.8, 8.6 |
| | ss_hot | 6.991% | 5.285% | 2.308% | 1.934% | 33, 29, 13.9, 12.1 |
| | ff_cold | 19.13% | 60.86% | 2.922% | 3.149% | 84, 55, 15.9, 19.7 |
| 2, level as a line in the charge | tt | 24.40% | 9.027% | 2.824% | 1.374% | 74, 87, 12.4, 8.6 |
| | ss_hot | 12.07% | 11.33% | 1.866% | 1.980% | 54, 46, 16.2, 12.7 |
| | ff_cold | 19.68% | 58.42% | 2.892% | 3.452% | 88, 57, 15.3, 19.7 |
| 3, level and echo (kept) | tt | 10.16% | 5.437% | 1.095% | 1.525% | 36, 34, 7.2, 7.6 |
| | ss_hot | 5.270% | 7.680% | 2.204% | 1.929% | 24, 16, 15.6, 12.4 |
| | ff_cold | 7.842% | 68.47% | 1.751% | 2.664% | 50, 15, 18.0, 21.7 |
| echo alone, no level | tt | 17.39% | 8.044% | 8.705% | 1.882% | 110, 30, 6.9, 7.1 |
| | ss_hot | 14.42% | 10.98% | 8.287% | 1.786% | 74, 26, 17.9, 12.2 |
| | ff_cold | 24.44% | 68.57% | 12.60% | 2.714% | 162, 46, 17.4, 21.5 |

### 1. The level between events

The pump-event chain now reads the level as the mean of `vctrl - vint` from the fall of phi2 to 0.25 ns before the next `ref_d`, over the quiet and 100 ps cycles. It is -4.85, -3.89 and -6.59 mV at tt, ss_hot and ff_cold. It is set when phi2 ends, since the first cycle from the preset shows it at once (the difference is 0.04 mV before the first phi2 and -4.6 mV after it), and it holds to the next event. The settling run's window means over the whole record are -5.4, -4.4 and -7.8 mV, so the run sits 0.5 to 1.2 mV lower than the chain.

The filter figure `level_v` carries it (zero in older block files), and the event model holds `vctrl` at that level from `vint` once phi2 ends. The linear model is left as it is, because a constant level does not change the small-signal loop. The level halved the error of the first ten cycles at every corner and brought the peak excursion within 3%. At tt the model then undershot after the early step (82 ps rms against 69), because it still closed faster than the run on both steps.

### 2. A level that follows the packet

The window mean grows with the cycle's charge. A line through the chain's quiet and 100 ps cycles gives 0.022, 0.054 and 0.013 mV per fC at tt, ss_hot and ff_cold, and the settling run's own cycles give 0.021, 0.069 and 0.020 mV per fC, so the dependence is real. We found no build-up over cycles to model. At tt the run's level is -4.7 mV in the first cycle, and the change at ss_hot from -3.0 mV (cycles 0 to 13) to -5.9 mV (cycles 14 to 33) follows the sign of the packets. Holding the level on that line after phi2 made every part worse at tt and ss_hot, so it was not kept. Large packets leave a transient of a few millivolts that decays within a nanosecond after phi2 and then reverses (the difference falls from +2 to -5.6 mV in the 2.5 ns after a 1 ns late packet), which a single level per cycle does not follow.

### 3. The echo of the last event

The model still closed faster than the run after both large steps, and the run's held steps showed why. Its held `vctrl` step after 916 ps of error was 41.9 mV, where the chain's events give 48.3 mV, and its `vint` steps were 7 to 14% below the model's. A short copy of the tt settling deck with a meter in the pump's output gave 41.3 fC for the first packet (1011 ps) and 35.0 fC for the second (916 ps), against 45 and 41 fC from the chain. A chain of our own with four 1 ns late packets in a row gave 42.8 fC for the first and 39.8 fC for each of the others, and the quiet cycle after them 2.2 fC less than a quiet cycle after a quiet one. A packet thus returns part of its charge, with the opposite sign, at the next event. The chain alternates the signs of its packets, so the echo added to each of its events, and the model took that gain for a run of packets of one sign.

The chain now ends with a quiet cycle after its 1 ns early packet. The echo is that cycle's charge above the quiet cycles' mean over the packet's own, which is 0.061, 0.019 and 0.065 at tt, ss_hot and ff_cold. The events' charges are taken without the echo of the cycle before them. The pump figure `echo` carries it (zero in older block files), the event model returns that share of the last event's charge at each reset, and the linear model divides the loop gain by 1 + echo z^-1. The quiet cycle is left out of `ref_d`'s mean delay, so the timing figures are those of the ten cycles before it.

With the level and the echo both measured in the chain, the model closes at about 100 ps a cycle over the first cycles at tt against 90 to 95 ps in the run, and `agree_settle_pct` is 10.2, 5.3 and 7.8% at tt, ss_hot and ff_cold. Neither the level nor the echo alone does it, as the ablations in the table show.

### On the settling run placed on the ref_d run's delay

The loop bench now starts the settling run from the clock generator's own `ref_d` delay, 2 ps later than the runs above. Its settling run and lock checks are the same with either model, so the model as committed was rerun on the decks and logs of the bench with the level and the echo, and it gave the figures that the bench had given before at ff_cold (27.01 and 29.82%).

| Corner | agree_settle | agree_small_settle | agree_peak | agree_small_peak | rms error by part (ps) |
|---|---|---|---|---|---|
| tt, as committed | 21.26% | 4.924% | 8.478% | 2.505% | 137, 68, 10.6, 7.8 |
| tt, level and echo | 9.774% | 8.475% | 1.123% | 3.089% | 35, 32, 8.2, 7.3 |
| ss_hot, as committed | 13.93% | 18.38% | 7.054% | 3.764% | 76, 22, 17.2, 11.3 |
| ss_hot, level and echo | 3.887% | 18.46% | 1.177% | 3.757% | 18, 17, 17.7, 11.9 |
| ff_cold, as committed | 27.01% | 29.82% | 12.56% | 4.232% | 181, 48, 15.0, 13.6 |
| ff_cold, level and echo | 6.859% | 29.63% | 2.344% | 3.740% | 41, 13, 17.2, 15.2 |

## What is left

- The pump's bias is pulled by the packets. In the tt settling run `vbp_cp` rises and `vbn_cp` falls by 6.5 mV over the first five cycles, and holding both with sources in a copy of that run gave 4 to 5% more charge a packet (43.5 fC against 41.3 fC for the first) and a closing rate of 94 to 101 ps a cycle. The chain holds the bias with sources, so the model does not see it, and most of the model's remaining lead in the first cycles at tt is this.
- With the echo the linear model's bandwidth falls by about 5% and its phase margin by up to 0.4 deg. In the model bench at ff_cold (echo 0.064 at pump code 5) the margin with a 40% reference high time is 49.68 deg against 50.07 deg before, below the 50 deg of the specification, in the rows of the worst seeded cold start and of every reachable band. The echo read from the 100 ps packets of the same chain is 0.01 to 0.06 at ff_cold, so the figure near lock is less certain than the one from the 1 ns packet.
- Cp2 was sized against about 3 fF of slice wiring on `vctrl`, where the drawn slices carry about 13 fF each. That was not revisited.
- `agree_small_settle_pct` at ff_cold stays out (29.63% on the present start, 68.47% on the earlier one, against 29.82 and 60.65% before). On the earlier start, after the 100 ps early step, the run's error moves from -123 to -6 ps over 14 cycles while the model settles at -33 ps, and the run's large steps settle to 3 ps against a final -44 ps. That slow wander of the run's lock point is not in either model, and the small parts' rms error grew by about 2 ps with these changes. At ss_hot the same row reads 18.46% on the present start. The row stays in the pending list, while the settling-time row of the large steps now meets its limit at the three corners.

Runs: loop bench at each corner on the working tree of 2026-12-21 before the change and after it, on both starts of the settling run (settling decks, logs and chain data reused for the model reruns); short copies of the tt settling deck to 170 ns with the bias live and held, each with and without a meter in the pump's output; chains of our own at each corner with the quiet cycle added, and at tt with four 1 ns packets of each sign in a row.

