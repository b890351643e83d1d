# Logic bench: wrong reset value for the trim registers

The first run of the logic bench failed its register case on the reset value of `TRIM_LOW` (read 0x5555_5555, expected 0x0555_5555).
The RTL was right. Each of the eight bands in a trim register has a 4-bit field with code 5, so the top field is 5 as well, and the expected value in the case had dropped it.
The case now expects 0x5555_5555 for both trim registers.
