# Model bench: CPU time

The model bench took 388, 373 and 414 CPU-s at tt, ss_hot and ff_cold in CI's sign-off run, against about 250 aimed at. Nearly all of it is ngspice, and within ngspice nearly all of it is device evaluation: in the pump-event chain the matrix load takes 34 of 47 s, the factor and solve 8 s. The Python parts are small. Reading the two kick transients and the 24 noise files and the jitter integral take about 1 CPU-s together, and the linear model 0.1 s.

Three changes keep every printed figure and cut the cost of the work around the measurements.

- The seeded cold starts of each reference run one after the other in one simulation, each from a fresh reset. A lone cold start costs about 1 CPU-s, of which the test itself is 0.17 s and the rest is starting Icarus, Python and cocotb. Each seed's band, lock time, search time and register trace came out the same as in its own simulation, the times within 1e-15 us.
- The DC decks of the pump and the V-to-I skip Newton's plain start (`noopiter`). Most of their points failed that start and then converged through gmin stepping anyway. At tt the pump deck went from 23835 to 17462 iterations and the V-to-I from 10311 to 6978, with the currents within 1e-14 A and every `vref_p` the same to the ten digits logged.
- The ring sweep runs on KLU. Its four rings carry 1877 equations, and on the last group at tt the factor and solve took 2.5 s against 4.0 s with Sparse, on the same 2160 time points and 8691 iterations. No tuning-curve value moved by more than 1e-6 at any corner.

## What was tried and not kept

| Change | Deck, corner | Result |
|---|---|---|
| `trtol` 7 instead of 1 | chain, tt | 1569 time points instead of 2831, but the slope near lock 76.8 uA against 81.9 for a 25 ps reference run and 81.7 for the bench's own |
| `trtol` 3 instead of 1 | chain, tt | 1988 time points, the slope near lock 81.3 uA and the residual 0.247 against 0.255 for the reference and 0.257 for the bench's own |
| KLU | chain, ff_cold | the time steps changed, the residual moved from 0.2670 to 0.2663 and the offset charge by 0.3%, and the bandwidth and phase margins by one printed digit |
| KLU | settle_100, ring_probe, pump, ring_vtoi, pfd, ref_d, ring_quiet, tt | factor and solve no faster, or slower, on matrices of 276 to 1188 equations; the kick transient was 8% faster at best in three alternate runs at ff_cold, within the spread |
| `itl2` 200 | pump, tt | 28883 iterations, the same 82 gmin steppings |
| `gminfactor` 100 with `noopiter` | first pump sweep, tt | 3625 iterations against 3110 |

The chain's 100 ps bound holds about half of its 105 ns in quiet stretches, but the time steps there set the integrals that the charge packets are read from, and the 25 ps reference run shows that `trtol` 1 is only just fine enough. The ring sweep's 50 steps a cycle are not spare either, because band 15 at vdd reads 0.07 to 0.10% below the probe's own run at 77 to 104 steps a cycle.

## Effect

The bench before and after the changes, run one after the other at each corner with every printed row the same:

| Corner | Before (CPU-s) | After (CPU-s) | Parts the changes touch (pump, ring, cosim) |
|---|---|---|---|
| tt | 294.9 | 242.3 | 147.4 to 95.7 |
| ss_hot | 257.4 | 222.5 | 131.0 to 90.4 |
| ff_cold | 231.4 | 249.5 | 107.2 to 102.7 |

At ff_cold the parts that no change touches (settling, pfd, events and noise) took 18% longer in the second run than in the first, so that pair says little. Three alternate runs of the ff_cold decks, on a quieter machine, gave the following.

| Deck at ff_cold | Before (CPU-s, least of three) | After (CPU-s, least of three) |
|---|---|---|
| pump (`noopiter`) | 24.3 | 16.0 |
| ring sweep, group with band 0 (KLU) | 21.3 | 17.5 |
| kick transient of the noise part (KLU, not kept) | 13.5 | 12.4 |

The CPU time of a run follows the load of other jobs on the machine by 10 to 30%. The settling part, which no change touched, took 15.0 and 17.4 CPU-s in two bench runs at tt, and the first pump sweep alone 6.0 and 3.7 CPU-s in two runs of the same deck, so each change above was judged by its ngspice iteration count and its factor and solve time, and the figures by comparing the bench's printed rows and its `blocks.json`.

Runs: the model bench at tt, ss_hot and ff_cold (`signoff sim signoff/sparrow.toml model`), and single decks copied from its tt and ff_cold runs, working tree of 2026-12-21.
