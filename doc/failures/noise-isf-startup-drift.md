# Noise: kick sensitivities moved with the fitting window

The first impulse-sensitivity deck kicked p0 every 3 ring cycles in one transient and fitted the edges between kicks with lines of one common period, each kick moving the line's intercept.
At tt (band 8, 0.791 V) the fitted sensitivity rose by about 1.3e12 rad/C at every phase when the crossings left out after a kick went from half a cycle to one and a half cycles, and the quiet stretch before the first kick had 0.9 ps rms of residual against a straight line.
A run with two kicks 28 ns apart showed why: the ring's supply node `vtop` was still drifting from 0.86 to 0.84 V 80 ns after start, so the period kept changing under the fit.
The kicked run is now compared edge by edge with a quiet run of the same deck, and each kick's step is the change of the settled difference.
Against the quiet run a p0 kick settles to within 1% of its step two cycles after it (3.67 ps at the first edge, 4.87 ps settled), the results no longer depend on the window, and the settling cycles before the first kick could be cut from 12 to 8.
The quiet run costs a second transient of about 20 CPU-s a corner.
