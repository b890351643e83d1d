# Runs for the review findings

Each finding of the first review that the analog blocks carry has a plain deck in `bench/`. The figures
below are from one run of each deck at tt (1.8 V, 27 C), on the schematics with junction areas and estimated
wire loads. The corners and the crossings of the specification's ranges are not covered here.

| Finding | Deck | What is checked | Figure | Criterion | Run |
|---|---|---|---|---|---|
| R1 | `bench/r1_margin.sp` | nonoverlap and pfd, fb stepped through +-0.5 ns errors: least time from phi1's return to the earliest UP or DN | 2787 ps | at least 150 ps | tt, commit 48efa71 |
| R1 | `bench/r1_margin.sp` | same run: least proportional hold, pump edge to the next phi2 | 4.67 ns | | tt, commit 48efa71 |
| R1 | `bench/r1_held_step.sp` | sc_filter with ideal phases, 30 fC packets of both signs: held steps and their duration | +49.7 and -49.7 mV, 4.83 and 4.80 ns | equal and opposite within 10%, hold within 10% of 4.8 ns | tt, commit 5f0e0b0 |
| R1 | `bench/r1_held_step.sp` | nonoverlap, pfd and charge_pump driving sc_filter, +-0.5 ns errors | +35.3 and -37.6 mV (ratio 1.065), 5.51 and 5.99 ns (ratio 1.086) | equal and opposite within 10%, hold within 10% of 5.6 ns | same run |
| R3 | `bench/r3_divider_count.sp` | ring at code 15 with `vctrl` at vdd, through a buffer, into the divider | 1231 MHz ring, count error 0 over 40 fb periods | count error 0 | tt, commit 48efa71 |
| R6 | `bench/ring_startup.sp` | ring started by a 100 ns supply ramp with no initial condition, codes 15 and 0 | oscillating 25 to 35 ns before the ramp ends, p90 lagging p0 by 90.0 deg | oscillating with p90 lagging within 50 ns | tt, commit 48efa71 |
| R8 | `bench/r8_bias_wait.sp` | bias and sc_filter with hold high from 0 V: `vctrl` and `vint` against `vmid` 160 ns after bias `en` | +0.073% and -0.010% | within 1% | tt, commit 48efa71 |

The hold with the cells is longer than the 4.4 ns first aimed at. That figure was computed as Tref/2 less
0.6 ns, but phi2 starts about 0.8 ns after the reference's falling edge, so the hold from the pump event at
`ref_d` is Tref/2 plus about 0.6 ns. The held step is smaller than Q/(Cp1 + Cp2) suggests,
because about 140 fF on `vctrl` (mostly the pump's switches) takes part of every packet: a 0.5 ns error gives
35 mV with the cells where the ideal 30 fC packet gave 50 mV. The model will take both the hold and the step
from the block runs.

The -0.5 ns case holds about 0.5 ns longer than the +0.5 ns case because DN starts at the early fb edge, half
a nanosecond before `ref_d`.
