# Model: top pump code short of the bandwidth aim at ss_hot

With the pump's charge per unit of phase error taken as measured near lock (0.88, 0.88 and 0.86 of the DC current at tt, ss_hot and ff_cold), the trim table fitted to the same block figures gives code 7, the top code, to every band that the search reaches at ss_hot and 100 MHz.
Bands 11 and 12 then give 4.13 and 4.63 MHz at a 50% reference against the 5.5 MHz aimed at, and 3.84 and 4.27 MHz at 40%, where band 11 falls below the 4 MHz of the specification.
Their phase margins at 40% are 51.2 and 53.6 deg.
At tt (bands 7 to 9, codes 7, 7 and 6) and ff_cold (bands 5 and 6, code 6) every reachable band stays within 4.7 to 6.6 MHz from 40 to 60% duty.

More bandwidth at ss_hot needs more pump current or a larger ratio of Cref to Cp, which is a circuit change outside the model, so this is left open.
The phase margin holds 50 deg at 40% at every corner.

Runs: the model bench at tt, ss_hot and ff_cold in `build/runs/model_helper/`, and `python -m model.trim` on their three `blocks.json` without writing the table, working tree of 2026-12-21.

## What was done

Two changes followed, and the range is back.

- Cp1 + Cp2 went from 0.554 to 0.487 pF (Cp1 9.43 um, each half of Cp2 8.5 um), which raises the held step for a given charge by about a tenth. The filter's own row reads 1.66, 1.30 and 2.01% at tt, ss_hot and ff_cold afterwards (`signoff run signoff/sc_filter.toml`, working tree of 2026-12-21).
- The block measurement placed fb on a guessed ref_d delay of 0.22 ns, while the drawn clock generator gives 0.30 ns at ss_hot, so the "+100 ps" packet sat at +27 ps and the "-100 ps" one at -172 ps. The pump events are now placed on a delay measured first (`blockmeas.ref_d_delay`). With the packets at +101.6 and -98.5 ps, the charge per unit of error near lock reads 1.5 to 1.8 times the DC current at ss_hot (code 5), while wide errors give 0.78 to 0.86 of it, so the earlier 0.88 came from a line through two packets that straddled the bend.

With both, the refitted table gives codes 4 and 5, and the 100 MHz rows read 5.05, 5.07 and 4.76 MHz with 58.3, 59.8 and 56.3 deg at tt, ss_hot and ff_cold, and 4.40 to 4.66 MHz with 50.1 to 54.6 deg at a 40% high time (`signoff sim signoff/sparrow.toml model` at each corner, tree of commit 1769288). The phase margin at ff_cold and 40% is 0.07 deg above its row.
