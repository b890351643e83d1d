# Ring: filtered tail gate followed the V-to-I

The second filtered ring low-passed `nbias` as well as the fixed share, so the V-to-I tails `MNT1` and `MNT2` sat on a gate behind 4 MOhm and 1.6 pF.
The tails have only 0.2 to 0.3 V at `s1`, close to triode, and their gate-drain capacitance (9 to 18 fF) pulled the filtered gate along with `s1`.
Above the filter's corner the tail current then followed `vctrl` a little, so the tuning gain from `vctrl` to `vref_p` was 1.2 to 1.3% higher than at DC at tt, settling with the filter's 6 us.
Tails twice as wide, at a lower overdrive, removed it at tt but left 2.3 to 2.8% at ss_hot, and twice the capacitor only brought ss_hot down to 1.4 to 1.8%.

The tails' diode `MNB` is now unfiltered and carries 100 uA, fed through `MQ`, `MPQ` and `MPN` from a 50 uA copy of the filtered fixed share, so the bias cell's noise still reaches the tails only through the filter.
The gain from `vctrl` to `vref_p` below 3 MHz now stays within 0.2 to 0.6% of its DC value at every corner (the first ring stays within 0.3 to 0.4%, from its own 39 MHz pole).
The diode's own noise costs about 0.3 ps of jitter at tt, and the extra branches about 0.2 mW.

Runs: AC runs from `vctrl` to `vref_p` at 0.6 to 1.2 V of netlist variants of the ring at tt and ss_hot, in `build/runs/ringnoise/acc_*`, working tree of 2026-12-20.
