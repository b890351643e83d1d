# pfd: up/upb skew after the lock detector moved

Taking the old detector's delay inverters off uo_a and do_a made the complement paths faster, and the zero-error and one-sided cases of `bench/pfd.sp` gave up to 34 ps of up/upb skew at ss_hot. The transmission gate drove the up driver's 6 um of gate directly, so its slow edge cost the driver about 35 ps more than the inverter path at ss_hot. Loading the outputs with cross-coupled keepers (0.84/0.42 um and 2/1 um) or coupling uo_a and uo_b left 25 to 31 ps.

Each driver now has an inverter (1.5/0.75 um) in front of it, so the gate only drives a small input and both drivers see inverter edges, and the gate was widened from 0.8 to 1.2 um. `bench/pfd.sp` now gives at most 13.3 ps at tt, 12.5 ps at ss_hot and 8.8 ps at ff_cold.
