# pfd: lock_ok window left with fixed gate delays

The first window that follows Tref charged a MIM ramp with 16 to 20 pump units (mirrored from vbn_cp) and sampled the delayed fb at ref_d, and the delayed ref_d at fb, as the old detector did. The ramp part tracked Cref x vmid x fref well, but the inverters after the ramp and the input inverter stayed in the window as fixed delays. With a 1.5 um window capacitor and W=20 um ramp pfets, `scripts/pfd_window.py` gave 204 and 238 ps at tt, 263 and 272 ps at ss_hot and 189 and 188 ps at ff_cold (early and late side, 100 MHz), so ss_hot was already outside 150 to 250 ps.

Two inverters in front of each sampling clock, meant to cancel that fixed part, overshot and gave 154 and 185 ps at tt.

The sampling clock now comes from a copy of the ramp cell without its capacitor, driven by the same input inverter. Every fixed delay and the ramp's own parasitic capacitance appear in both paths, so the window is the window capacitor alone over the ramp current. The same bench now gives 190 to 211 ps at 100 MHz and 277 to 310 ps at 75 MHz over the three corners.
