# cp_slice: steering switches sized against their charge

With a test copy of the pfd whose reset pulses reach full swing, bench/offset.sp at tt found -2.1 fC a cycle entering vctrl at zero phase error. A run with every slice disabled gave -2.4 fC from the pump output alone, so the steering switches carry it and the filter switches add nothing measurable.

Sizing each transmission gate for equal channel area (pfet 1 um by 0.35 um, nfet 2 um by 0.15 um) doubled the charge to -4.3 fC, and half-size dummy switches on vctrl moved it by 0.1 fC. Narrowing the nmos halves from 1 um to 0.5 um cut it to -0.6 fC (+10 ps) in that run. With the committed pfd, whose stronger output drivers landed while this was tried, the narrow nmos halves moved the offset from +14 to +9 ps at tt but from -26 to -40 ps at ss_hot, the corner where the loop's offset is largest, so the switches keep their first sizes.

With the present pfd and divider (commit c61d535), copies of `bench/offset.sp` at tt split the 1.34 fC a cycle
that the pump at code 5 leaves at zero error: with every slice disabled and the pfd running it is still
0.92 fC, and with the pfd disabled as well it is 0.0003 fC. So about two thirds of the offset charge is the
steering switches' own charge from the UP and DN pulses, and the filter's phase switches add nothing. The
other 0.42 fC comes with the slices enabled; how much of it the pump's up and down mismatch gives was not
split. The switches keep their sizes; dummy devices driven by the complements are the next thing to try.

Runs: `bench/offset.sp` with the slices' enables grounded, and with the pfd's enable grounded too, at tt in
`/work/runs/offsrc/nopump_tt` and `nopfd2_tt`, working tree of 2026-12-21.
