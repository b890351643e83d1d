# Loop bench: run time that the simulator's settings and the record's length did not save

The loop bench spends its time in two kinds of transient. The settling run (80 reference cycles, behavioural
ring and divider) solves 2364 equations with some 500 MOS devices, and at ff_cold it takes about 9100
accepted time points, a quarter as many rejected ones and 7 Newton iterations a point, which is 43 ms a point.
The two lock checks run the whole core on 25 ps steps at about 5 iterations a point. Device evaluation is 80%
of the time in both, so only fewer iterations or fewer simulated nanoseconds save CPU. We tried both, on the
first 120 ns of the settling run and on the early lock check at ff_cold, and none of it was kept.

| Change | Deck | Iterations and points | Outcome |
|---|---|---|---|
| none | settling, 120 ns | 14466 iterations, 1362 accepted, 435 rejected | reference |
| `method=gear maxord=2` | settling, 120 ns | 33440, 2143 accepted, 779 rejected | 3.6 times the CPU |
| `trtol=14` | settling, 120 ns | 25245, 1278 accepted, 335 rejected | more iterations on longer steps |
| `xmu=0.4` | settling, 120 ns | 31418, 1582 accepted, 498 rejected | slower |
| `abstol=1e-10`, `1e-9` | settling, 120 ns | 13482 and 13223 | 7 to 9% fewer iterations, not worth a changed tolerance |
| `itl4=20`, `50` | settling, 120 ns | 14466, unchanged | the rejections come from the truncation error, not from Newton |
| `bypass=1` | settling, 120 ns | 12148 | fb moved by up to 260 ps and vctrl by 29 mV |
| `bypass=1` | early lock check | 15504 | fb moved by up to 1.5 ns and the mean vctrl by 32 mV |
| 50 ps step limit | early lock check | 2070 accepted, 739 rejected (2784 and 193 on 25 ps) | no CPU saved, fb moved by 46 ps |

The record's length is set by the loop's slow tail, which the agreement rows read through the settled error
of each part. Cutting the parts after the recorded runs (the errors up to a cut do not depend on what follows
it) moved the figures as follows.

| Cut | tt | ss_hot | ff_cold |
|---|---|---|---|
| large-step part of 34 cycles (now) | settle 21.6%, offset 58 ps | 15.2%, 69 ps | 27.6%, 3 ps |
| the same part at 30 cycles | 21.1%, 96 ps | 15.4%, 106 ps | 29.4%, 17 ps |
| the same part at 26 cycles | 121%, model unsettled | 15.8%, 115 ps | 131%, model unsettled |
| small-step parts of 15 cycles (now) | small settle 7.2% | 7.6% | 60.7% |
| small-step parts of 13 cycles | 5.0% | 1.8% | 53.0% |
| small-step parts of 11 cycles | 10.6% | 5.7% | 45.8% |

The large steps' offset still swings by about 100 ps between cycles 30 and 50 after the step, so no cut is
free, and the small parts move the figures by several points for 5% of the run.

The figures are also sensitive to the start. A settling run whose reference came 2 ps later (the clock
generator's own ref_d delay, 179.97 ps, instead of the pump-event run's 182.00 ps, tried so that the event run
could go beside the settling run) moved the final error at ff_cold from -44.3 to -61.3 ps, agree_settle_pct from
27.57 to 27.01, agree_small_settle_pct from 60.65 to 29.82 and spur_dbc from -61.29 to -64.69 dBc. That start
was kept later for CI's wall time (below), so the settling run no longer waits for the pump-event run. A start only 0.09 ps away (the event run
on KLU) moved the same figures about as far. The errors differ by less than a picosecond over the first eight
comparisons, by up to 6 ps after the large step and by up to 25 ps in the last cycles, so the settling run's
figures carry that much of the simulator's own spread.

What was kept is the running of independent decks side by side, two at a time: the two ring probes and the
bias settling, the pump's DC run and its event runs, and the two lock checks. Every figure is unchanged to the
last digit at the three corners. The bench's wall time fell from 481, 477 and 884 s to 390, 395 and 568 s at
tt, ss_hot and ff_cold, most of it from the lock checks (248 to 163 s at tt). The CPU time is not lower, since
the same decks run, and the settling run alone took 306 to 418 s at ff_cold with the machine's other load.

CI's run on commit 572d0aa still took 17.8 minutes of wall time, 15.5 of them in the loop bench at ff_cold, whose
settling run waited 1.5 minutes for the pump-event run and then took 9.3 minutes for 366 CPU-s on a machine
with more runnable processes than cores. The settling run is therefore placed on the ref_d run's delay and goes
beside the pump-event run, with the figures given above for the 2 ps later start. The same bench at ff_cold then
took 5.6 minutes of wall time and 458 CPU-s beside two other simulations (working tree of 2026-12-21).

Runs: the 120 ns settling deck and the early lock check at ff_cold in `/work/runs/budget_loop/base_ff`; the
bench at ff_cold with the 2 ps later start in `/work/runs/budget_loop/overlap_ff_cold`, and with the event run
on KLU in `combined_ff_cold`; the bench before and after at each corner in `before_*` and `mine_*` there; the
cuts from the errors of the bench's runs at each corner (loop bench, working tree of 2026-12-21).
