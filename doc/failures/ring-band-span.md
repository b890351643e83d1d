# Band span short of the (8 + code) ratio

With the unit at half the DAC reference current and 20 fF loads, ring_tune at tt gave 410 MHz on code 0 and 1017 MHz on code 15 at vctrl = 0.9 V. The ring frequency rises more slowly than its current above about 0.4 mA, because the supply node of the ring (vtop) rises with current, so code 15 fell short of 1.1 GHz while code 0 was on target.

The unit was raised to 5/9 of the reference (reference diode 18 um against 10 um units) and the phases are now loaded by the buffer cell. ring_tune at tt then gives 1071 MHz on code 15 and 851 MHz on code 8 at 0.9 V, so 800 MHz falls below code 8. Code 0 at 0.6 V stays below 600 MHz at ff_cold (452 MHz).
