# bias: pump reference ripple

The first switched-capacitor reference filtered the follower current only with a capacitor on each diode (dsc, vbn_cp, vbp_cp). At tt, 100 MHz, bench/bias.sp showed a peak-to-peak ripple of 1.1% on the vbn_cp test current, because the 48 mV sawtooth on the Cref node still modulates the follower current at fref. A pi filter (0.5 pF, 100 kOhm res_high_po, 1 pF) now closes the servo diode, and the ripple dropped to 0.03%.
