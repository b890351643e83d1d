# Ring: filtered bias too slow for the bias wait

A filter corner near 25 kHz has a time constant of about 6 us, while the ring must run at its final frequency within the 16-cycle bias wait.
A timer in the ring therefore shorts the filter with a pass gate until 310 to 460 ns after the bias appears, and getting there took four tries.

- The first filters used 2 MOhm and 3.2 pF on each filtered gate, 10 uA diodes and nMOS pass devices. In a transient of the ring alone with a 10 uA step on `ibias` (tt), the diodes took about 250 ns to charge the capacitors, and `nbias_f` was at 0.28 V 80 ns after the step against 0.72 V settled. When the timer opened the pass devices, `nfix_f` was left 29 mV below `nfix` (0.941 against 0.970 V), because a pass nMOS with its body at ground has little overdrive at 0.97 V, and that error decays with the filter's own 6 us.
- With 30 uA diodes, 1.6 pF and 4 MOhm for the same corner, and complementary pass gates, both filtered gates were within 0.4 mV of their diodes when the gates opened.
- Once the tails took their bias from the filtered fixed share (`ring-tail-filter.md`), they waited for its capacitor, and `ring_startup.sp` found the ring oscillating 46 to 58 ns after the supply ramp at ss_hot, where the start-up check allows 50 ns. A 0.16 pF timer, started from the unfiltered `nfix`, also opened the gates with `nfix_f` still 0.9 mV low, which left the ring 0.25% slow for microseconds.
- The fixed-share diode now carries 60 uA, so its filter charges within about 50 ns, and the timer capacitor is 0.29 pF.

The timer runs from a 0.6 uA copy of `ibias` and is cleared while `nfix` is low, so every start of the bias gets the bypass.
In the transient with the `ibias` step the gates now open 310 to 460 ns after the step at the three corners, with `nfix_f` within 0.2 mV of `nfix`, and the ring frequency 280 ns after the step is within 0.03% of its value 900 ns later.
`ring_startup.sp` reports the frequency 200 ns after the supply ramp against the frequency 150 ns later, and runs a case with the bias switched off for 200 ns and on again.
Oscillation starts 8.5 to 28 ns after the supply ramp ends at the three corners, and the frequency has settled to within 0.09%.

Runs: the transient with the `ibias` step in `build/runs/ringnoise/D_start_tt` (first filters), `J5_start_CORNER` and `after/bias_step_CORNER`, and `ring_startup.sp` in `build/runs/ringnoise/after_J6/start_CORNER` and `after/start_CORNER`, working tree of 2026-12-20.
