# cp_slice: steering switches sized against their charge

With a test copy of the pfd whose reset pulses reach full swing, bench/offset.sp at tt found -2.1 fC a cycle entering vctrl at zero phase error. A run with every slice disabled gave -2.4 fC from the pump output alone, so the steering switches carry it and the filter switches add nothing measurable.

Sizing each transmission gate for equal channel area (pfet 1 um by 0.35 um, nfet 2 um by 0.15 um) doubled the charge to -4.3 fC, and half-size dummy switches on vctrl moved it by 0.1 fC. Narrowing the nmos halves from 1 um to 0.5 um cut it to -0.6 fC (+10 ps) in that run. With the committed pfd, whose stronger output drivers landed while this was tried, the narrow nmos halves moved the offset from +14 to +9 ps at tt but from -26 to -40 ps at ss_hot, the corner where the loop's offset is largest, so the switches keep their first sizes.
