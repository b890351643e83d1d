# Buffer: duty cycle read before the coupling had settled

bench/buffer.sp first measured after 30 cycles (37.5 ns) and reported 52.9% duty cycle. The same circuit read 50.8% at cycle 60 and 50.6% at cycle 90.
While the first stage is switching, its Miller gain no longer divides the feedback resistor, so the input node settles with roughly Rf x Cc (about 25 ns) instead of the small-signal 8 ns.
The bench now runs 100 cycles and measures from cycle 90. In the loop the buffers need about 100 ns after the ring starts before their duty cycle is final.
