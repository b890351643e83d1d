# sc_filter: proportional charge not fully cancelled at phi2

With Cp1 = Cp2 the exchange of Cp2's plates cancels the held charge only if vctrl has no capacitance of its own to ground. In bench/r1_held_step.sp at tt, driven by nonoverlap, pfd and charge_pump, 20% of the held step (6.8 mV of 33.7 mV) remained during phi2 and 1.2 mV after phi1 returned. That ratio corresponds to about 140 fF on vctrl, of which roughly 80 fF comes from the pump outputs.
Half-size dummy switches were tried on vctrl. They halved the injection ripple at 0.6 V (fundamental 1.6 to 0.7 mV) but raised the phi2 residual in bench/sc_filter.sp from 5.7 to 7.3 mV. They were removed because the ripple was already well under its limit.
Still open: making Cp2 larger than Cp1 by the capacitance on vctrl (about 140 fF) would remove the residual. That changes the loop values, so it is left to the loop owner.
