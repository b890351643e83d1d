# sc_filter: bias wait with the first bias cell

The first run of bench/r8_bias_wait.sp at tt used the bias cell as it was first netlisted. vmid was still below 1 mV at 160 ns after en rose, so vctrl and vint stayed at 0 V and the bench failed.
A longer run showed the servo gate of the vmid follower rising at about 2.7 mV/ns, and vmid settled only about 800 ns after en. That fix belonged to the bias cell, and it was revised.
With the revised bias cell the same bench passes at tt, ss_hot and ff_cold. The ideal stand-in (bench/r8_bias_wait_ideal.sp, vdd/2 through 2 kOhm) was kept to check the hold switches on their own.
