# Ring: tuning pole and vctrl load while the DAC reference was scaled

The tuning path must not add phase lag inside the loop, so its first pole should stay above about 100 MHz.
An AC run from `vctrl` to `vref_p` on code 9 at `vmid` puts the first ring's pole at 39 MHz at tt, 35 MHz at ss_hot and 42 MHz at ff_cold, about half of the 80 MHz assumed before.
The DAC's unit gates (about 230 um2 at L = 1 um) load `vref_p`, and `MPD` carried only 52 uA.
With the reference scaled threefold for noise, the same run on code 8 gave 102 MHz at tt but only 91 MHz at ss_hot, so the reference was scaled fourfold.
The pole on code 9 is now 132 MHz at tt, 118 MHz at ss_hot and 142 MHz at ff_cold, and the lag at 5 MHz fell from 7 to about 2.5 deg (code 8, tt).

Scaling the V-to-I pair with it (W = 32 um) raised the ring's load on `vctrl` from 15 to 44 fF, which adds to the 140 fF that already spoils the cancel of the proportional charge in the loop filter.
The pair is now 16 um wide with `RDEG` at 3.5 kOhm, which keeps Kvco on code 9 within 0.2% of the first ring at tt and holds the load at 26 fF.
`ring_tune.sp` now reports the pole and the load on code 9.
The faster tuning path also passes more of the control ripple, and the loop's reference spur at tt moved from -51.0 to -46.2 dBc (`loop-first-step.md`).

Runs: AC runs of netlist variants of the ring in `build/runs/ringnoise/ac_*`, and `ring_tune.sp` at each corner in `build/runs/ringnoise/before/tune16_CORNER` and `after/tune16_CORNER`, working tree of 2026-12-20.
