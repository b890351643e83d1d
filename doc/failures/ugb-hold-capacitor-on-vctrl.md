# ugb: reservoir capacitor returned to vctrl

While vctrl ramps during a one-sided pulse, a grounded reservoir on vdump has to be charged by the buffer at the same rate, so the buffer lags by the ramp over its bandwidth. The capacitor was tied from vdump to vctrl instead, which holds the difference directly. In bench/ugb_track.sp at tt, with 12 pF between the two nodes, the error fell to 16.7 mV at 0.9 V and 20.8 mV at 1.2 V.

In the loop vctrl carries only about 0.7 pF, so the capacitor made vctrl follow vdump and the buffer's own output reached its input with a gain near one. A test with a 30 fC packet into a 0.7 pF vctrl and the matching packet out of vdump ran away by several hundred millivolts, and bench/r1_held_step.sp showed the proportional step building over 4 ns instead of arriving with the pump pulse. The pump charge only reached vctrl through the buffer. The reservoir went back to ground.
