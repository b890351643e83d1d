# Lock check: the spur over ten cycles is not the locked loop's

The lock check starts 150 ps away from the settled offset, and the pump's charge in each cycle, and with it the
control ripple at the reference, grows with the phase error that it corrects. Read from clk0's edges over the ten
cycles, the spectrum that the first bench read over its last 30 cycles, the spur came to -46.2 dBc at tt, -61.9
at ss_hot and -43.7 at ff_cold. Cutting the window to the last five cycles moved it by 10 to 15 dB, in either
direction. At ss_hot the error crossed the offset inside the window, and the tones of the cycles before and after
the crossing, which are opposite in phase, cancelled.

Cycle by cycle, vctrl's tone at the reference fell from -37 dBc at 185 ps of error to about -55 dBc within 40 ps
of the offset (tt). The settling run shows the same. Its control ripple over the last 30 cycles, which still hold
the tail of the -1 ns step, reads -47.6 dBc at tt, and over the last 5 cycles -60.0 dBc. The first bench's figure
of -48.5 dBc at tt came from a window of the first kind, so it overstated the locked spur as well.

## Fix

The bench's `spur_dbc` fits each period's tone of vctrl as a line in that period's phase error, and takes the
line at the settled offset, through the fitted Kvco and tuning pole. On the runs below it read -51.8 dBc at tt and
ss_hot and -47.2 dBc at ff_cold, and the line left residuals of 5 to 8% of the locked tone. The same fit on
clk0's edges gave -55.0, -57.6 and -51.7 dBc and moved by up to 4 dB with the order of the trend taken out, so the
control ripple is used. The bench still prints the ten-cycle spectrum of clk0 as `spur_window_dbc`.

Runs: `scripts/loop_bench.py` at tt in `build/runs/loop2/tt7`, at ss_hot in `ss_hot2` and at ff_cold in
`ff_cold`, with the window and fit variants in `build/runs/loop2/spurcheck.py` and `spur2.py` to `spur5.py`,
working tree of 2026-12-21.
