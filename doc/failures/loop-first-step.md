# Loop: first step of the loop bench misses its band with the filtered-bias ring

With the ring of filtered bias, `scripts/loop_bench.py` at tt stops with "the error has not settled by the end of the record".
The first of its two steps, from the preset `vctrl` with the initial phase error, is still outside its band (20% of the step about the final error) at cycle 15.
The first ring passes the same bench, with its first step settled in 45 ns.

Two things changed against the first ring.
- The preset comes from 20 ns plateaus of the ring, and it now lands 9 mV above the `vctrl` where the loop settles (0.8136 against 0.8042 V). The first ring's slow tuning response (pole at 39 MHz) biased its plateaus the other way, so its preset landed 1 to 9 mV low, which the first step partly spends.
- The tuning pole is now above 110 MHz, and the loop rings a little more. The 1 ns phase step overshoots by 13% against 10 to 11% with the first ring, and the first step undershoots by 23% of its size against 10 to 15%.

With a 40 ns lead before the first plateau the preset was within 0.4 mV of the settled `vctrl`, but the first step still ended 159 ps from its final value at cycle 15, against a band of 145 ps.
Giving the first step 26 cycles instead of 16 (and the record 70) let the bench finish, with 38 locked cycles, a reference spur of -45.2 dBc and 4.47 mW at tt.
A 37 MHz pole put back on `vref_p` for a test (4 pF of MIM) let the unchanged bench pass with a preset 8 mV low again, a step overshoot of 15% and a spur of -52.6 dBc.
An extra 11 fF on the first ring's `vctrl`, the load that the new V-to-I adds, changed none of these figures.

Still open: the loop bench's first step needs more cycles or a preset from the settled ring, which belongs to the loop bench, and the spur at tt moved from -51.0 to -46.2 dBc with the faster tuning path (the specification's limit is -35 dBc, the stretch -45 dBc).

Runs: copies of `scripts/loop_bench.py` with the lead, with the longer first step and with the test pole, at tt in `build/runs/ringnoise/loop_*`, working tree of 2026-12-20.
