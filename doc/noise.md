# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter is
an estimate built from simulated sensitivities and device noise. It is never a jitter measured in a
transient. `model/noise.py` runs the decks at one corner (`measure`) and integrates the result through the
sampled loop of `model/linear.py` (`jitter`). The reference is taken as clean, and the band is 10 kHz to
50 MHz at 100 MHz reference.

## Ring

The ring runs with its four buffers, their wire and 50 fF output loads, and a 1.5 um MIM in place of each
divider input, at the operating band and `vctrl`. Its tail current comes from an ideal source set to what the
bias cell gives at the same point, because the bias cell triples the cost of a transient step.

- **Impulse sensitivity.** One transient of 120 cycles at 200 steps a cycle carries 20 kicks of 3 fC into
  p0 and 6 kicks of 5 fC into the ring's supply node `vtop`, four cycles apart, each at its own phase. A quiet
  run of the same deck is subtracted edge by edge, and each kick's phase step is read two cycles after it,
  when it has settled to within 1%. The p0 samples are fitted with five harmonics and the `vtop` samples,
  which hardly depend on phase, with one.
- **Device noise.** Twelve points of one quiet cycle are frozen: p0 to p270 and `vtop` are held by sources at
  their transient values, with the bias cell in the deck. `.noise` gives each device's noise current into p0
  and into `vtop`, split by ngspice into flicker and the rest.
- **Combination.** We follow Hajimiri and Lee's cyclostationary form. The white part is the mean over the
  cycle of h(x)^2 times each device's white noise at that point. The flicker part is, for each device, the
  square of the mean of h(x) times its noise amplitude, so devices that conduct in different halves of the
  cycle add in power. p0 counts four times because the four phase nodes are alike a quarter cycle apart.

At tt the p0 sensitivity averages 1.8e12 rad/C over the cycle with an rms of 7.0e12 rad/C, and the `vtop`
sensitivity is 7.2e12 rad/C with no visible dependence on phase. Doubling every kick's charge moved both by
less than 2% (tt, working tree of 2026-12-20), so the kicks are small enough.

A device that drives both p0 and `vtop` is counted on each node as if the two injections were independent.

## Pump and filter

The pump runs `.noise` with UP and DN both on, as in the reset overlap at lock, and `vctrl` held at the
operating point. Its slices are biased by 1:1 copies of the bias cell's output mirror, fed with the measured
unit when a block set is given and with the design unit of 12 uA otherwise (as in the runs below).
The switched-capacitor reference itself has no DC operating point, so its own noise is not included.
The noise reaches `vctrl` only while a pulse is on, for a duty D = (reset delay + offset charge / Icp) / Tref,
about 2.5% at lock. The white part is weighted by D and the flicker part, which is slow against the
reference, by D^2.

The filter leaves kT x Cp2 of charge variance each time Cp2's switches open, twice a cycle. Cp2 comes from an
AC run of the `sc_filter` cell at the corner. Taking the whole of Cp2 rather than its series combination with
the rest of the network bounds this figure from above.

The pump and filter noise enter as reference phase, (2 pi / Icp)^2 times the current noise, shaped by the
closed loop. The ring's noise is shaped by one less the closed loop over N.

## Results

The band is the one nearest 800 MHz at `vmid`, and `vctrl` is where that band gives 800 MHz in the ring deck
above. Measured block sets are not yet available at every corner, so every figure uses the loop of the
synthetic tt block set at band 8 and code 5 (5.36 MHz, 59.8 deg), which stands for the trimmed loop. The model
bench repeats the figure with each corner's own loop.

| Ring | Corner | Band | `vctrl` (V) | Ring L(1 MHz) (dBc/Hz) | Jitter (ps rms) | Ring | Pump | Filter | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| filtered bias | tt | 7 | 0.894 | -91.6 | 4.08 | 3.97 | 0.89 | 0.34 | 45 |
| filtered bias | tt | 8 | 0.802 | -91.6 | 4.11 | 4.00 | 0.88 | 0.34 | 39 |
| filtered bias | ss_hot | 10 | 0.907 | -92.7 | 3.87 | 3.73 | 0.97 | 0.41 | 35 |
| filtered bias | ff_cold | 5 | 0.853 | -90.9 | 4.15 | 4.05 | 0.84 | 0.28 | 43 |
| first | tt | 8 | 0.790 | -67.5 | 58.6 | 58.6 | 0.85 | 0.34 | 52 |
| first | ss_hot | 10 | 0.875 | -69.4 | 49.7 | 49.7 | 0.94 | 0.41 | 46 |
| first | ff_cold | 5 | 0.851 | -66.8 | 61.3 | 61.3 | 0.81 | 0.28 | 50 |

Runs: `model/noise.py` `measure` at each corner, working tree of 2026-12-20, in
`build/runs/ringnoise/after/noise_CORNER/noise/` for the ring with the filtered bias (band 8 at tt in
`noise_tt_b8`) and in `build/runs/noise/CORNER/noise/` for the first ring. The CPU column is the decks' own
time on one core. The pump's flicker corner is 4.1 MHz at tt, 2.6 MHz at ss_hot and 6.3 MHz at ff_cold.

At tt band 7 is now the nearest (802 MHz at `vmid` against 837 MHz for band 8), so band 8, on which the first
ring was measured, is given beside it.

The estimate meets the specification's 12 ps by a factor of about three at every corner, and the stretch 8 ps
by a factor of about two. The ring's own part, 3.7 to 4.1 ps, is inside the 6 ps that the architecture's budget
gives it.

The first ring missed by a factor of four to five. The bias cell's self-biased source, its output mirror and
the ring's `nbias` diode are small devices, and the ring's mirrors and DAC multiplied their noise by about 36
in current. The ring now low-passes the fixed share of the DAC reference before it is multiplied (corner near
25 kHz), gives that share its own long mirror at a high overdrive, feeds the V-to-I tails from a copy of it,
and runs the DAC reference at four times its old current. The design and the steps to it are in
`doc/failures/ring-bias-noise.md`.

Split into groups with the model's own coefficients and integrated through the same loop, the ring's jitter
at tt is:

| Group | First ring, band 8 (ps rms) | Filtered bias, band 7 (ps rms) |
|---|---|---|
| bias cell | 53.7 | 1.5 |
| ring tuning (DAC, V-to-I, mirrors, bias filter) | 23.3 | 3.0 |
| ring core (inverters and latches) | 2.3 | 2.1 |
| buffers | below 0.01 | below 0.01 |

Note that the fitted flicker slope of the ring with the filtered bias is 2.0 (0.8 for the first ring). The
filtered bias noise falls steeply above the filter's corner and sets the 10 kHz point of the fit, and the
model gives every device's flicker that one slope. The bias cell's part above is therefore an upper bound,
and the flicker of the tuning path is understated. Both are small against the thermal noise of the
fixed-share mirror `MNF`, the V-to-I tails, their diode `MNB` and the DAC reference diode `MPD`, which set the
tuning path's part.

## Figure of merit

The first ring's core alone was at -97.4 dBc/Hz at 1 MHz from 800 MHz. With the ring's 2.5 mW from the power
budget that is a figure of merit of about 151.5 dB, at the low end of the 150 to 165 dB usual for ring
oscillators, which is a fair check on the method. The first whole ring, at -67.5 dBc/Hz, scored about 122 dB,
which pointed at the tuning path rather than at the estimate. The ring with the filtered bias is at
-91.6 dBc/Hz and draws 1.76 mW on code 9 at `vmid` (`ring_tune.sp`, tt), about 147 dB.
