ring tuning path: vctrl to the DAC reference and the load on vctrl, at one band and DC point
.include header.spice
.include cells.spice
.param band_code=8 vctrl_dc=0.9 ibias_v=1.1
.include tuning_point.spice

* SUPPLY, BAND AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
vb0 band0_src 0 {vdd*(floor(band_code/1) - 2*floor(band_code/2))}
vb1 band1_src 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
vb2 band2_src 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
vb3 band3_src 0 {vdd*(floor(band_code/8) - 2*floor(band_code/16))}
rb0 band0_src band0 500
rb1 band1_src band1 500
rb2 band2_src band2 500
rb3 band3_src band3 500
vibias ibias 0 {ibias_v}

* RING
vctrl_src vctrl_src 0 dc {vctrl_dc} ac 1
rvctrl vctrl_src vctrl 1k
xring vctrl band0 band1 band2 band3 p0 p90 p180 p270 ibias vdd vss ring

.control
ac dec 20 1e5 1e10
let gain = abs(v(xring.vref_p)/v(vctrl))
let corner = gain[0]/sqrt(2)
meas ac pole when gain=$&corner fall=1
let load = imag(-i(vctrl_src)/v(vctrl))/(2*pi*frequency)
meas ac cin find load at=1e6
echo "pole_hz = $&pole"
echo "load_f = $&cin"
.endc
.end
