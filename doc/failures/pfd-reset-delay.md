# pfd: reset delay too long

The first reset path was NOR(uy, dy), three near-minimum inverters and the NAND with en, all close to minimum width.
At tt it gave a 555 ps reset delay and a 514 ps reset pulse, and lock_ok never rose because the pulses outlasted the sample clock.
The chain was cut to NOR, one inverter and the NAND, and the stages whose output rises were widened (NOR pfets 3 um, NAND pfets 2 um, the reset nfet of X 2 um, the Y pull-up 3 um).
Rising edges through pfets spread less over the corners than falling ones, so the delay is kept in them.
The zero-error pulse is now 209 ps at tt, 258 ps at ss_hot and 166 ps at ff_cold (tuning deck with the zero-error case of `bench/pfd.sp`).
A version that took AND(up, dn) as a NAND of the buffered up and dn nodes was slower (276 ps at tt) because those nodes also carry the output drivers, and it was dropped.
