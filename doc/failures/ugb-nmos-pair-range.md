# ugb: lvt nmos pair alone

A single nfet_01v8_lvt input pair was sized first. An operating-point check of the pair device (W = 10 um, L = 0.5 um, 5 uA, source at 0.1 V) needed a gate voltage of 0.62 V at tt, 0.58 V at ss_hot and 0.64 V at ff_cold, so the tail cannot stay saturated with the input at 0.5 V. A pmos lvt pair alone fails at the top of the window for the same reason. The buffer now has both pairs in parallel, each with its own mirror into the output.
