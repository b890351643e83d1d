# cp_slice: reset pulses that do not reach full swing

In bench/offset.sp the charge a cycle rose 1.7 to 2.3 times faster with phase error than the pump current near zero error (102 to 116 uA against 58 uA at code 5, tt, with the first pfd). The zero-error reset pulse of the pfd is about 0.2 ns wide, and the steering gates of seven slices load each of up, upb, dn and dnb with about 60 fF, so the shorter pulse of a pair peaked near 1.3 V and only partly steered its current to vctrl. As the error grows, the longer pulse turns from a runt into a full pulse, which adds charge faster than the current alone.

A test copy of the pfd with a 4 x 4 um capacitor on its reset node brought the slope to 57 to 60 uA at tt and ss_hot, so the pump is linear once both pulses reach full swing. The committed pfd drives its outputs harder, and with it the slope is 79 uA at tt, 87 to 89 uA at ss_hot and 52 to 54 uA at ff_cold (bench/offset.sp, working tree of 2026-12-20). Near lock the pump is therefore still up to 1.5 times stronger than Icp at tt and ss_hot. The pfd's reset pulse is a matter for that cell.
