# Loop bring-up

We closed the loop on behavioural blocks first and then replaced them with their transistor cells one step at
a time, keeping the rest behavioural. The behavioural models are in `bench/behavioural/`, one per leaf cell
with the cell's own ports, and `scripts/loop_bench.py --behavioural CELL,...` swaps them in. Every step ran
at tt with a 100 MHz reference, pump code 5 and the preset band and `vctrl` that the loop bench derives from
its own ring runs (band 9 with the behavioural ring, band 7 with the transistor ring). The lock tolerance is
2% of the reference period (200 ps) at the PFD.

| Step | Transistor cells | Locked cycles | Spur (dBc) | Final phase error (ps) | Run |
|---|---|---|---|---|---|
| 0 | none | 181 | -84.6 | -3.0 | `bench/loop_behavioural.sp`, tt, commit 7fe1966 |
| 1 | `cp_slice`, `ugb` | 172 | -55.2 | -44.2 | loop bench, tt, cells of commit 7fe1966 |
| 2 | + `sc_filter` | 162 | -59.0 | -47.1 | loop bench, tt, cells of commit 7fe1966 |
| 3 | + `nonoverlap`, `pfd` | 179 | -52.4 | 11.0 | loop bench, tt, working tree before commit 6162bf8 |
| 4 | + `buffer`, `tspc_div2` | 161 | -52.5 | -51.4 | loop bench, tt, working tree before commit 6162bf8 |
| 5 | + `bias` | 114 | -52.5 | -57.0 | loop bench, tt, working tree before commit 6162bf8 |
| 6 | all, `ring` included | 132 | -60.3 | -65.4 | loop bench, tt, commit 48efa71 |
| 7 | all, bias preset | 164 | -57.0 | -45.4 | loop bench, tt, commit 5f0e0b0 |

Steps 3 to 5 ran on versions of `pfd` and `bias` that were edited once more before they were committed, so
their figures cannot be reproduced from a commit. Step 6 is the first run of the whole transistor loop.

No step failed to lock. Two faults of the bench itself were found on the way, and both are noted in
`doc/failures/`: the behavioural reference path loaded `ref` with matched lines, and a floating `lock_ok` load
made the first all-transistor ring deck fail its operating point.

In step 6 the phase error ran away for about 0.25 us while `vctrl` stayed at its preset, because the
switched-capacitor pump reference started from zero with the rest of the loop and takes about 0.9 us to
settle. The loop then slipped one cycle and locked at about 0.75 us. In operation the pump reference has the
bias wait and the band search, about 3 us, to settle before ACQUIRE, so from step 7 on the loop bench starts
the bias where its own pump run left it: the pump deck runs the bias for 1.5 us, and its final node voltages
become initial conditions of the loop. Step 7 also gives the open-ring runs the loads that `sparrow_core` puts
on the ring, so the preset `vctrl` (0.791 V) lands within 2 mV of where the loop settles.

The lock transient of step 7 is below. The first feedback edge after the divider's release comes 3.4 ns early,
the next one late, and the loop settles within 2% of the reference period in about 0.4 us.

![Lock transient at tt](plots/lock_transient_tt.png)

The plot is made by `scripts/plot_loop.py` from the run folder of step 7.
