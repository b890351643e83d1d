# pfd: source-switched ramp lost its current

Each ramp cell draws its six pump units through the reset nfet for the whole low half of its input, about 280 uW for the four cells at tt. A pfet switch in series with the source of each ramp pfet, on only while the input is high, removes that current, but every turn-on kicked ramp_bias through the ramp pfet's gate capacitance. At tt the ramp part of the delay rose from 231 ps to 345 ps (W=4 um switch) and 400 ps (W=2 um), and the fb and ref_d cells differed by 12 to 17 ps because the kicks depend on the phase error. The switch was dropped and the idle current accepted.
