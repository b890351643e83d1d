# nonoverlap: wider phi2 for ff_cold crowded ss_hot

phi2 is 0.62 ns wide at ff_cold. Lengthening the two slow pull-ups from 0.8 to 1.2 um gave 1.02 ns at ff_cold, but also 1.60 ns at tt and 2.61 ns at ss_hot, where phi1 then returned only about 1.4 ns before the next pump event at 100 MHz. In `bench/r1_held_step.sp` at ss_hot the cell-driven chain still held 7.9 and -6.3 mV across Cp1 9.5 ns after the packets, against 1.9 and -1.5 mV with the 0.8 um pull-ups, because the reconnection of Cp2 had not settled.

At ff_cold the same bench left 1.29 and -1.44 mV with the wide phi2 and 1.25 and -1.44 mV with the 0.62 ns phi2, so Cp2's exchange is already complete within 0.62 ns there. The pull-ups went back to 0.8 um. What remains at every corner does not depend on the width of phi2 and is the share of the packet held by vctrl's own capacitance to ground (see the sc_filter note on that parasitic).
