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

## Next

Measure the level between events in the block measurement's pump-event chain, at the loop's pump code and with the slices drawn, and carry it in both models; and size Cp2 against the drawn slices' load on `vctrl`. The rows stand in the pending list until then.
