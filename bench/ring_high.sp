ring top of range: band 15 at the top of the control window, buffers as load

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias ibias 0 10u

* CONTROL AND BAND
* The pump's compliance keeps vctrl at least 0.33 V under vdd at every corner, so the top is taken 0.35 V under.
vctl vctrl_src 0 {vdd - 0.35}
rctl vctrl_src vctrl 1k
vband band_src 0 {vdd}
rb0 band_src band0 1k
rb1 band_src band1 1k
rb2 band_src band2 1k
rb3 band_src band3 1k

xring vctrl band0 band1 band2 band3 p0 p90 p180 p270 ibias vdd 0 ring

* BUFFERS
.include $ROOT/build/netlist/buffer.spice
vbuf vddb 0 {vdd}
xbuf0 p0 clk0 vddb 0 buffer
xbuf1 p90 clk1 vddb 0 buffer
xbuf2 p180 clk2 vddb 0 buffer
xbuf3 p270 clk3 vddb 0 buffer

.ic v(p0)=1 v(p180)=0
.option method=trap

.control
tran 15p 45n 0 15p
meas tran tstart when v(p0)=v(p180) rise=1 td=25n
meas tran tstop when v(p0)=v(p180) rise=11 td=25n
let high = 10/(tstop - tstart)/1e6
echo high_mhz = $&high
rusage time
.endc

.end
