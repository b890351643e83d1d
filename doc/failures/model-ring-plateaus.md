# Ring tuning plateaus do not settle in a few periods

The first tuning bench stepped `vctrl` by 50 mV every few ring periods and took the frequency on each plateau.
At tt on band 15, a step from 0.90 to 0.95 V moved the frequency from 1055.6 to 1082.0 MHz, but it took about
15 ns (14 periods) to come within 1% of the final value and 25 ns to come within 0.1%. Sixteen bands of 20 to
30 plateaus each would have cost several CPU-minutes a corner.

The lag is in the DAC reference `vref_p`, a diode node carrying the gates of every DAC unit (about 1.5 pF).
It settles with a fast part of about 1.5 ns and a tail of about 5 ns, and the tail is slowest at low `vctrl`,
where the V-to-I carries little current. A second, smaller lag sits in the ring itself, and the AC-coupled
buffers add a third of about 12 ns at start-up.

The bench now measures each band against `vref_p` instead of `vctrl`:

- A DC sweep gives `vref_p` at every `vctrl` point. The DAC mirrors `vref_p`, so at a given band it alone
  sets the ring's current.
- Four rings run side by side on one bias cell, each on its own band, while `vctrl` is held low, ramped up,
  held high and ramped down. Every ring period gives one sample of frequency, mean `vref_p` and rate of `vref_p`.
- Each band's samples are fitted with a cubic in `vref_p` plus a term in its rate, which takes out the ring's
  own lag between the rising and the falling ramp. The fit is then read at the DC `vref_p` of each point.
- The rings start with their phases and the buffers' coupling capacitors near their running levels, taken
  from the run of the fastest ring, because from `p0 = 0`, `p180 = vdd` the buffers' inputs took about 12 ns
  to settle and moved the ring's frequency by up to 2% meanwhile.

Against single rings held for 100 to 120 ns, the curves agree within 0.01% on band 15 at 0.95 V and within
0.05% at vdd (tt), and within 0.35% on band 4 at 0.9 and 1.0 V (ff_cold), where the slope agrees within 1%.
At low current the ring itself drifts for tens of nanoseconds, and the sweep cannot wait for it, so the low end
of the slowest bands reads high:

| Corner | Band | vctrl | Sweep | Held ring after 20 ns | Held ring settled |
|---|---|---|---|---|---|
| tt | 0 | 0.3 V | 435 MHz | 433 MHz | 426.3 MHz |
| ff_cold | 0 | 0.7 V | 491.8 MHz | 480.2 MHz | 471.1 MHz |

The error is up to about 4% at the knee of the V-to-I at ff_cold. It makes `ring_low_mhz` pessimistic and does
not reach the bands that serve 800 MHz.
