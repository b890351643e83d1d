# Loop: gain at the lock point below the model's at ff_cold

The locked loop at ff_cold on band 5, code 4, has far less gain than the linear model gives it. The model takes
the pump's charge per unit of phase error as the chord between the 100 ps pump events about zero error, but the
loop locks at -89 ps, where the drawn pump gives about two thirds of that chord.

## How it shows

`make loop-steps CORNER=ff` locks the settling run on every band that the search can end on and steps the
reference by +10 ps at cycle 70 and back at cycle 130. Run on commit 7e572a1:

| Band, code | Lock point (ps) | Pump slope at the lock point (uA) | Model's slope (uA) | Bandwidth, +10 / -10 ps (MHz) | Phase margin, +10 / -10 ps (deg) | Model |
|---|---|---|---|---|---|---|
| 5, 4 | -88.9 | 31.9 | 48.4 | not read | not read | 4.48 MHz, 55.9 deg |
| 6, 4 | -27.9 | 60.1 | 55.6 | 5.17 / 5.36 | 47.3 / 62.9 | 5.20 MHz, 58.7 deg |

On band 5 the error did not come back to its lock point within either 60-cycle record. A second run without
steps, subtracted from the first (working tree of 2026-12-22, the same decks), read 3.41 MHz and 47.2 deg for
the +10 ps step and showed the -10 ps step settling 9 ps away from where the run without steps sat, so the loop
has a flat stretch about that lock point. On band 6 the two signs read 47 and 63 deg, because the charge for an
error 10 ps earlier than the lock point is 40 uA a second of error and for one 10 ps later 80 uA.

## Cause

With `vctrl` held at 0.97 V, code 4 and the pfd driving the pump, the charge a cycle against fb - ref_d rises at
28 to 35 uA from -140 to -70 ps, 87 to 107 uA from 0 to +40 ps and 44 uA at +80 ps (the DC current is 44 uA).
The same curve with a 2 ps time step agreed within a few percent, so it is not the simulator's.

Driving the pump alone with ideal pulses (the down pulse 200 ps, the up pulse 200 ps + e, both ending together,
30 ps edges) separated the pump from the pfd:

| Slice netlist | Slope for e = -100 to -60 ps (uA) | near 0 (uA) | +60 to +150 ps (uA) |
|---|---|---|---|
| schematic | 43.7 | 44.9 | 44.5 |
| drawn, extracted | 17 to 22 | 60 to 66 | 34 to 41 |

The schematic slice is linear and the drawn one is not. Inside an enabled drawn slice the sink cascode's gate
`vcn` fell by about 120 mV when DN turned on and took about a nanosecond to come back, since only the quarter
copy pulls it up. The slice's m3 buses ran at 0.65 um pitch with dnb beside vcn (2.0 fF) and the up pair's lines
beside the down pair's, so every steering edge moved the other pair's bias for a time comparable to the pulses.
The charge of a pulse then depends on the time between the up and down edges, which is the phase error. With the
schematic slice and the committed pfd the same curve runs at 43.5 to 51 uA at ff_cold and 51 to 60 uA at ss_hot,
so the pfd's short pulses at ff_cold are not the cause.
