# Loop bench: the behavioural divider's fb edge was stepped over

The settling run replaces the ring, buffers and divider with a behavioural model. The first model integrated the
ring's phase from a fitted tuning curve and made fb a smooth function of that phase, with an 85 ps rise, and the
run had a 1 ns step limit. ngspice's truncation-error control does not follow such an edge (a test deck with the
same source stepped straight over it with 1 ns steps at the default `trtol`), so the PFD saw fb rise up to a
whole step late wherever no reference edge was near. At tt the -1 ns phase step read -0.96 ns at the PFD, where the
transistor loop of the first bench read -1.26 ns, and the errors after it alternated from cycle to cycle. With a
100 ps step limit the errors of the first response still moved by up to 20 ps against a run with a charge
tolerance a hundred times tighter, and that run took 2.5 times the CPU.

Two XSPICE oscillators were tried in place of the smooth source.

- `d_osc` into a `dac_bridge` resolved every edge, but the run took 14,700 time points in 600 ns against 5,900,
  and 222 CPU-s against 96. Quantising its control to a tenth of a percent did not change the count.
- The analog `square` model stopped with "timestep too small" at an fb edge where its control moved during the
  last step (KLU; the sparse solver got past the same point after about ten tiny steps). It also stopped there
  when its output drove nothing but a resistor.

Before any of these, the phase integrator had no DC path while the divider ran, so the operating point failed
through gmin and source stepping. The integrator is now held at zero at time zero.

## Fix

fb is still the smooth function of the integrated phase. Two dummy voltage-controlled switches, loaded by a
resistor each, have sawtooth controls of the same phase that cross their threshold half an fb rise before and
after each rising fb edge. ngspice's switch model limits the time step as its control nears the threshold, so
the steps close in on the edge. The behavioural model alone now has four to five points within 60 ps of every
rising edge, no gap above 40 ps there, and reads its 10 to 90% rise within 10% of the set value (the tests of the
loop bench). In the settling run at tt the -1 ns step reads -1.258 ns, 6 ps from the `d_osc` run, and the run takes 6,470
time points in 600 ns, a tenth more than with the smooth source alone. A third mark on the edge moved the step by
4 ps and cost another 1,400 points.

Runs: `scripts/loop_bench.py` at tt in `build/runs/loop2/tt2` (smooth source), `tt3` (`d_osc`), `tt4` (`square`)
and `tt5` and `tt6` (three and two switch marks), and the 100 ns variants in `build/runs/loop2/prof` and
`build/runs/loop2/fail`, working tree of 2026-12-21.
