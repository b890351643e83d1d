# nonoverlap: phi/phib skew at ss_hot

With the transmission gate and the complement inverter both sized 0.8 um, `bench/nonoverlap.sp` gave 17.6 ps of phi1/phi1b skew at tt and 33 ps at ss_hot, above the 30 ps the filter switches allow.
The gate passes a falling edge faster than a rising one, so one edge of the complement path led and the other lagged.
The complement inverter was skewed (nfet 0.65 um, pfet 1.8 um), which brought the skew to 3.5 ps at tt and 10.7 ps at ss_hot.
