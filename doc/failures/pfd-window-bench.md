# pfd_lock_window: bench too slow with the bias inside

The first window bench kept the bias cell in the same transient, let it settle for 500 ns from a tt preset and then ramped the error by 0.2% of Tref a cycle from -3.6% to +3.6%. It took 234 CPU-s at tt, against about 30 s a corner.

The bias now runs alone for 600 ns with a loose tolerance (`bench/pfd_lock_window_bias.sp`), and the window deck gets its settled vbn_cp through the diode node's own 1 pF. The sweep visits only 1.4% to 2.6% of Tref on each side, and a first short run aligns fb with ref_d at the pins, because nonoverlap's ref_d delay moves from 155 to 310 ps over the corners. One corner now takes 29 to 40 CPU-s.

With a 200 ps step limit, edge times in these runs scatter by about 5 ps from cycle to cycle, so each window edge is known to about half a sweep step plus 5 ps.
