# cp_slice: reset pulses that do not reach full swing

In bench/offset.sp the charge a cycle rose 1.7 to 2.3 times faster with phase error than the pump current near zero error (102 to 116 uA against 58 uA at code 5, tt, with the first pfd). The zero-error reset pulse of the pfd is about 0.2 ns wide, and the steering gates of seven slices load each of up, upb, dn and dnb with about 60 fF, so the shorter pulse of a pair peaked near 1.3 V and only partly steered its current to vctrl. As the error grows, the longer pulse turns from a runt into a full pulse, which adds charge faster than the current alone.

A test copy of the pfd with a 4 x 4 um capacitor on its reset node brought the slope to 57 to 60 uA at tt and ss_hot, so the pump is linear once both pulses reach full swing. The committed pfd drives its outputs harder, and with it the slope is 79 uA at tt, 87 to 89 uA at ss_hot and 52 to 54 uA at ff_cold (bench/offset.sp, working tree of 2026-12-20). Near lock the pump is therefore still up to 1.5 times stronger than Icp at tt and ss_hot. The pfd's reset pulse is a matter for that cell.

## Fix at the pfd and the divider

The pfd's four output drivers are now twice as wide (8/4 um), and so are the inverters in front of them (3/1.5 um),
so the 0.2 ns zero-error pulse reaches the rails on all seven slices' gates. The divider's last stage drives fb
through three tapered inverters, so fb reaches the pfd with an edge like that of `ref_d` (see `offset-fb-edge.md`).
`bench/offset.sp` now drives fb from a `tspc_div2` as in the loop and reads the charge a cycle at errors of
+-20 ps and +-500 ps:

| Corner | Gain at +-20 ps (uA) | Gain at +-500 ps (uA) | Ratio | Shorter pulse's peak (V) | Offset (ps) |
|---|---|---|---|---|---|
| tt | 55.1 | 47.6 | 1.16 | 1.84 | -24.4 |
| ss_hot | 60.0 | 49.6 | 1.21 | 1.74 | -44.5 |
| ff_cold | 50.3 | 47.1 | 1.07 | 1.94 | -43.2 |

Near lock the pump now gives its own current within about 20%, against 1.5 times before. The offset is not cut
to a third: it is still 24 to 44 ps (the specification's lock window is 200 ps), and its source is open.

Runs: `bench/offset.sp` through `make bench` at each corner, in `build/runs/offset/CORNER`, working tree of 2026-12-21.
