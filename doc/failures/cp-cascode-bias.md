# cp_slice: cascode bias from weak lvt diodes

The first cascode bias used long, narrow lvt diodes (W = 0.42 um, L = 2 um) at a quarter unit. In bench/cp_slice.sp at tt the sink sat at 0.2 V drain voltage and the down current was 10% below the up current. Lengthening the nmos diode fixed tt, but at ss_hot its gate rose to 1.36 V and pushed the sink drain to 0.6 V, so the window's lower end lost current. The cause is that an lvt diode does not track the standard-threshold current devices. The cascode gates are now set by standard-threshold diodes (pfet_01v8 W = 8 L = 1, nfet_01v8 W = 0.5 L = 4), which keep the drain-source voltage of both current devices between 0.35 V and 0.5 V at tt, ss_hot and ff_cold.
