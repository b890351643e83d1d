# pfd: early and late sides of the window differ

In the core, fb comes from the divider's last stage (W=1.28/0.64 um output inverter) and has a 20 to 80% edge of about 190 ps at tt, while ref_d from nonoverlap's driver takes about 70 ps. With the matched ramp cells and 1/0.5 um input inverters, the fb cells ran 27 ps slower than the ref_d cells, and `scripts/pfd_window.py` at tt gave 230 ps on the early side and 197 ps on the late side at 100 MHz.

A slow edge crosses a high trip point late, so the input inverters were skewed to a low trip point (pfet 0.42 um, nfet 3 um) and each input now drives one inverter shared by its two ramp cells. The difference between the fb and ref_d cells fell to 3 ps at tt, 5 ps at ss_hot and -4 ps at ff_cold.
