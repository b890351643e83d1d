# bias: vmid buffer offset

The first vmid buffer was a single-stage OTA (nfet_01v8_lvt pair, pfet_01v8_lvt mirror) driving the gate of the replica and output followers directly. At tt, 100 MHz, the replica settled 12 to 23 mV below vref. The follower gate sits near 1.55 V, which left the output mirror device with about 0.22 V across it, close to triode, so the gain fell to about 13 and the mirror imbalance showed up as offset. Widening the mirror only moved its pole below the loop crossover. The buffer is now a two-stage Miller amplifier whose second-stage pfet runs at the current density of the first-stage load, and the replica settles within 3 mV of vref.
