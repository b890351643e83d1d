# Model: cold start sampled at one div16 phase

The co-simulated cold start began every run with the ring at phase zero and the divider's first edge one ring period after its release, so the frequency windows of the band search always started at the same place against the reference.
A window of x reference periods reads floor(x) or floor(x) + 1 depending on where it starts, and the search keeps the nearer of two bands only when its count is strictly nearer 32, so one start gave one of two or three possible outcomes and its lock time.

With the block figures of `model/measured/tt.json` the single start at 100 MHz ended on band 7 in 3.30 us, while eight seeded starts all ended on band 8 (3.16 to 3.28 us).
At 75 MHz seven of eight seeds ended on band 2 and one on band 3, and with `ss_hot.json` at 100 MHz the seeds split between bands 11 and 12.
With `ff_cold.json` at 75 MHz the lock time ran from 3.37 to 4.02 us over the seeds on the same band, so one phase could miss the worst case by 0.6 us.

The event model now takes the phase of div16 at the divider's first release and the ring's phase at the start as a share of their periods, and the model bench runs eight seeded starts at each reference.
The lock rows take the worst seed, and every seed's band and lock time are printed.
The bands that the search can end on are enumerated from the controller's rules with both possible counts of every window, and the bench fails when a seeded start ends outside that set.

Runs: `cosim.cold_starts` on `model/measured/*.json` in `build/runs/model_helper/seeds_*`, and the model bench at tt in `build/runs/model_helper/tt`, working tree of 2026-12-21.
