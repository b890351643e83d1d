# cp_slice: transmission-gate nmos width

With the nmos half of every steering gate widened from 1 um to 2 um to match the pmos width, bench/cp_transient.sp at tt gave 0.13 fC net charge per lock cycle but a 13.3 mV glitch on vctrl (1.4 um gave 9.0 mV). The glitch comes from the edges, where both gates of a pair are briefly off at the 0.9 V crossing and the cascode drains swing by 50 to 90 mV. The nmos half went back to 1 um, which gave 7.9 mV and 2.0 fC per cycle at tt.
