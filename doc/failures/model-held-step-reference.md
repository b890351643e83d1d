# Model: held step read from vctrl less vint

The pump-event chain read the filter's held step as the step of `vctrl - vint`, while the linear and event models take it as the step of `vctrl` itself.
During the hold the packet also charges Cint through Cp1 and Cp2, so `vint` rises with `vctrl`, and the step of the difference is short of the step of `vctrl` by that rise.
At tt the step of `vctrl` was 1.246 V/pC against 1.188 V/pC for the difference, 4.8% more, and the equivalent resistance (held step less lasting step, times the hold) rose by 5.2%.

The chain now reads the held step on `vctrl`.
The capacitance that `vctrl` carries besides Cp1 and Cp2 is still worked out from the step of the difference, as before, and gave 292 fF.

Run: model bench at tt in `build/runs/model_helper/tt` (nonoverlap, sc_filter and ring extracted), working tree of 2026-12-21.
