# Ring settles in a common-mode latched state

The first sizing had a cross-coupled latch at 0.5 of the main inverters (nfet 5 um, pfet 10 um against 10 um and 20 um). Started from a common-mode initial condition (p0 = p180 low, p90 = p270 high), it oscillated at tt but stayed static at ss_hot on code 15. At a latch ratio of 0.4 it stayed static at tt on code 8 even from a differential kick.

The four main inverters form an even single-ended loop, so p0 = p180, p90 = p270 is a stable state whenever the main nfet beats the latch pfet and the main pfet beats the latch nfet at full rail. A uniformly stronger latch (0.6 to 0.7) held but cost 10 to 20% of speed. A latch with a weak pfet (7/4 um) did not oscillate at all.

The latch is now skewed: nfet 10 um (stronger than the 20 um main pfet) and pfet 6 um. The common-mode state cannot hold, and the ring escaped it on codes 0, 8, 15 and code 15 with vctrl at vdd at tt, ss_hot and ff_cold.
