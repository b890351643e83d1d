# pfd: dn/dnb skew above 20 ps

After the reset path was widened, the zero-error case of `bench/pfd.sp` gave 24 ps of dn/dnb skew at tt and 39 ps at ss_hot.
The complement path (inverter, then driver) was the slower one on both edges, and on the dn side its first node also drives the lock detector's delay inverter.
The first inverter of each complement path was widened, more on the dn side (up 0.85/2.0 um, dn 1.0/2.3 um), giving at most 15 ps at tt, ss_hot and ff_cold.
