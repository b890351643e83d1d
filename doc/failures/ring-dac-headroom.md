# DAC reference on pfet_01v8 ran out of headroom

The first DAC reference was a diode-connected pfet_01v8 (W = 20 um, L = 1 um). At 50 uA it needed a source-gate voltage of 1.27 V at tt, so vref_p sat at 0.53 V. The V-to-I input device drains into vref_p, and its source reaches about 0.6 V near the top of the control window, so it went into triode and compressed the tuning and the clamp.

The reference, the unit sources and the ibias termination now use pfet_01v8_lvt (L = 1 um), and vref_p sits near 1.03 V at tt.
