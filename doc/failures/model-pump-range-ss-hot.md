# Model: top pump code short of the bandwidth aim at ss_hot

With the pump's charge per unit of phase error taken as measured near lock (0.88, 0.88 and 0.86 of the DC current at tt, ss_hot and ff_cold), the trim table fitted to the same block figures gives code 7, the top code, to every band that the search reaches at ss_hot and 100 MHz.
Bands 11 and 12 then give 4.13 and 4.63 MHz at a 50% reference against the 5.5 MHz aimed at, and 3.84 and 4.27 MHz at 40%, where band 11 falls below the 4 MHz of the specification.
Their phase margins at 40% are 51.2 and 53.6 deg.
At tt (bands 7 to 9, codes 7, 7 and 6) and ff_cold (bands 5 and 6, code 6) every reachable band stays within 4.7 to 6.6 MHz from 40 to 60% duty.

More bandwidth at ss_hot needs more pump current or a larger ratio of Cref to Cp, which is a circuit change outside the model, so this is left open.
The phase margin holds 50 deg at 40% at every corner.

Runs: the model bench at tt, ss_hot and ff_cold in `build/runs/model_helper/`, and `python -m model.trim` on their three `blocks.json` without writing the table, working tree of 2026-12-21.
