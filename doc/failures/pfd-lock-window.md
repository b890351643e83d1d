# pfd: lock_ok window too wide at ss_hot

The first lock detector sampled NOR(up, dn) with ref_d delayed through an inverter chain with two pfet_01v8 L=0.5 stages, and sampled DN delayed the same way at ref_d.
`bench/pfd.sp` at ss_hot reported lock_ok high for fb leading by 0.5 ns, and a sweep of the error in 50 ps steps showed the window at ss_hot reaching beyond -0.6 ns and +0.45 ns.
The long-channel stages slow down more over the corners than the flip-flop and reset paths they are compared with.
With short-channel stages the late clock tracked better but still left only 72 ps at ff_cold, and fb lagging by 0.1 ns was then reported as unlocked.
The window is now set by two matched checks (DN delayed by two inverters is sampled at ref_d, UP delayed the same way is sampled at fb), and the same sweep gives about +-0.25 ns at tt, +-0.15 ns at ff_cold and +-0.35 ns at ss_hot.
The sample of NOR(up, dn) is kept about 1 ns after the pulses to catch a missing feedback edge.
