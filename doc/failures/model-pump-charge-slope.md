# Model: pump charge per unit of phase error

The linear model took the pump's DC currents as its charge per unit of phase error, and the event model integrated the DC currents over the UP and DN pulses.
The pump-event chain (nonoverlap, pfd, charge_pump and sc_filter on transistors, pump code 5) delivers less than that.
At tt the charge over the DC current times the error was 0.85 and 0.91 at about +-100 ps, 0.83 and 0.83 at +-500 ps and 0.82 and 0.84 at +-1 ns, and the chord near lock 0.88.
Taken near lock, this lowered the bandwidth at band 8, code 6 from 5.52 to 4.96 MHz and the phase margin from 60.3 to 58.6 deg.
An earlier run of the same day gave 0.80 and 0.84 at +-100 ps and a chord of 0.82. Other blocks' schematics changed between the two runs, and we did not rerun to tell that apart from the spread of the small packets.

The small packets needed two changes before they read the slope.

- fb was placed from a guessed `ref_d` delay of 220 ps while the nonoverlap schematic of that day gave 157 ps, so the nominal +-100 ps packets landed at +167 and -33 ps. Their ratios, each taken against the offset of the quiet cycles, read 0.75 and 1.05. The slope near lock is now a straight-line fit through the quiet and small cycles, and the linear model takes the chord between the events nearest zero on either side, which an error in the offset does not move.
- The small packets followed the 500 ps packets directly. With the reference's high time at 40, 50 and 60% their slope read 47.6, 46.5 and 53.6 uA, while the 500 ps packets read 48.1 to 48.8 uA. Widening each packet's charge window so that it holds the whole of its own phi2 gave 47.9, 45.0 and 53.3 uA, so the window was not the cause. With a quiet cycle before each small packet they read 49.0, 49.3 and 50.3 uA. The spread followed the time from phi2 to the next pump event, so the packet before carried over into the next one; we did not isolate the path.

The chain now runs errors of 0, 0, +100, 0, -100, 0, +500, -500, +1000 and -1000 ps, the block figures hold every event's charge ratio, the linear model scales the DC currents by the slope near lock, and the event model gives each UP or DN pulse alone the measured charge for its width.

Runs: model bench at tt in `build/runs/model_helper/tt`, and the chain at 40, 50 and 60% reference duty in `build/runs/model_helper/duty`, working tree of 2026-12-21.
