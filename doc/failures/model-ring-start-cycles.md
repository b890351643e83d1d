# Lowest band drifting in its tuning sweep

With the ring's main nfets at 16/0.5 (for quadrature matching) the model bench stopped at ff_cold with
"band 0: the fit leaves 1.13% rms" against the 0.5% that the tuning fit accepts. Band 0's samples at the low
end of the sweep all sat at the same `vref_p` (1.105 V, the V-to-I at its clamp) while the frequency still
fell from 448 to 404 MHz over five periods, and the rising and falling ramps disagreed by up to 10%.

The lowest band at ff_cold runs near the nfets' threshold: `vtop` was 0.70 V, and it settles on the ring's own
small conductance in several nanoseconds, where a 1% move of `vtop` moves the frequency by about 10%. The
larger nfets made that band slower and its `vtop` lower. What we tried, each on the model bench at ff_cold:

- Dropping five periods instead of three before the first sample: 1.25% rms.
- Starting each group of four bands from the running level of the previous, faster group instead of the
  fastest ring's: 1.12%. The buffers' coupling was not the cause, because with the repaired buffers their
  inputs held still within 5 mV while the frequency kept falling.
- A DAC diode of 5 units instead of 6, which raises every band's current by 20% and keeps band 0 further from
  threshold: 0.60%.
- The group with band 0 waiting 24 ns before its first sample: the low end then settled within 0.2%, but the
  ramps still disagreed, 0.87%.

The ring's lag behind the DAC grows as its current falls, so a single rate term could not take out both ends
of a ramp. The fit now lets the rate's weight change linearly along the curve (one more term), which left
0.35% on band 0 and 0.12% or less on the other bands at ff_cold, and 0.04% or less at tt. The bench keeps the
24 ns wait for the group with band 0 and the chained start levels, and the DAC diode stays at 5 units.
