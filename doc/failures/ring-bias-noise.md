# Ring: jitter estimate four to five times the limit, from the bias path

The first jitter estimate (`model/noise.py`, band nearest 800 MHz at `vmid`, 100 MHz reference) gave 58.6 ps rms at tt, 49.7 at ss_hot and 61.3 at ff_cold against the specification's 12 ps, with the ring's free-running phase noise at -67.5 dBc/Hz at 1 MHz (tt).
The pump (0.85 ps) and the filter's kT/C (0.34 ps) are far inside their shares, and the ring's inverters and latches alone would give 2.3 ps.
The excess is noise current into the ring's supply node `vtop` from the tuning path.
The bias cell's self-biased source diode `xmb1` (2 by 1 um) is 69% of the flicker current there, its output mirror `xmi1` 13% and the ring's `nbias` diode `xmnb` 10%.
The ring's mirrors (4x from `nbias` to `vref_p`) and the DAC (160 to 18 at band 8) multiply their noise current by about 36 with no filtering in the band that matters, since `vref_p` carries the tuning and its pole is near 80 MHz.
Still open, for the ring and bias cells: a low-pass on the fixed bias before it is multiplied (for example a `res_high_po` and MIM on `nbias`, well below the loop bandwidth, leaving `vref_p` and the V-to-I path alone), larger devices in the reference chain, or a lower mirror gain.
With the bias cell's noise left out, the ring's core and tuning path (DAC, V-to-I, mirrors, `xmnb` included) still give 23 ps, so a filter must sit after `xmnb`, and the V-to-I devices need the same look.
