# sc_filter: phase switches too weak at mid-window

The first cut used standard-Vt transmission gates (nfet_01v8 W=2, pfet_01v8 W=4) for the four phase switches. In bench/sc_filter.sp at tt the 30 fC packet peaked at 90 mV on vctrl and then sagged for nanoseconds as Cp2 charged, and 29.6 mV of a 77.9 mV step was still left after phi2.
Near 0.9 V both devices have less than 0.3 V of overdrive once body effect is counted, so each gate was about 4.5 kOhm and the Cp2 time constants were over 1 ns against a 1 ns phi2.
The nfet was changed to nfet_01v8_lvt and the gates widened to W=8 (n) and W=12 (p). The residual after phi1 returns fell to 0.67 mV at tt and 1.6 mV at ss_hot.
