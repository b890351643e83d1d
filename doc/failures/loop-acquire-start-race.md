# Loop: loop_en and div_rstb on the same reference edge

The first controller raised `loop_en` and released `div_rstb` on the same rising reference edge, as the plan's sequence read. A transistor loop deck at tt that drove both 0.35 ns after the reference edge (the core from a preset band and `vctrl`, 60 ns) showed two faults at once. `ref_d` rose 0.25 ns after the reference, before `loop_en` had risen, so the PFD missed that edge. The divider's first fb edge came 0.54 ns after its release, with the PFD already enabled, so DN started there and lasted until the next `ref_d`, 9.5 ns later. The kick pulled the ring from 800 MHz and the next fb edges came 1.1, 2.1 and 3.3 ns late. A spread in clock-to-q of a tenth of a nanosecond would turn the first race the other way, with UP on for a whole period.

`loop_en` now rises on the reference's falling edge of the cycle that releases the divider, half a period away from both `ref_d` and the divider's first edge, and falls on the rising edge with the sequencer's decision (`rtl/reset_seq.sv`). The loop bench starts the transistor loop the same way, and its first comparison sees fb 0.72 ns late at tt.

Runs: the 60 ns deck in `build/runs/base/exp1` and the loop bench at tt in `build/runs/loop/tt4`, working tree of 2026-12-20.
