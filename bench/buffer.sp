buffer at 800 MHz with the ring's swing, loaded by 50 fF and a divider clock input
.include header.spice
.include cells.spice
.option method=trap

.param period=1.25n edge=150p
.param thigh={period/2-edge}

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vrst rstb 0 {vdd}

* NOMINAL COPY, 0 TO 1.2 V
vin src 0 pulse(0 1.2 0 {edge} {edge} {thigh} {period}) ac 1
rin src in 1k
xbuf in out vddb vss buffer
xload out vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdiv out q qb rstb vdd vss tspc_div2

* SWING COPIES, 1.0 AND 1.3 V
vlow srclow 0 pulse(0 1.0 0 {edge} {edge} {thigh} {period})
rlow srclow inlow 1k
xlow inlow outlow vdd vss buffer
xloadlow outlow vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdivlow outlow qlow qblow rstb vdd vss tspc_div2

vhigh srchigh 0 pulse(0 1.3 0 {edge} {edge} {thigh} {period})
rhigh srchigh inhigh 1k
xhigh inhigh outhigh vdd vss buffer
xloadhigh outhigh vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdivhigh outhigh qhigh qbhigh rstb vdd vss tspc_div2

.control
* SMALL-SIGNAL CORNER AND INPUT LOAD
op
ac dec 20 1meg 10g
let gain_mid = 1e3
let input_conductance = -1
meas ac gain_mid find vdb(xbuf.b) at=800meg
let corner_level = gain_mid - 3
meas ac highpass_corner_hz when vdb(xbuf.b)=$&corner_level cross=1
let cin = imag(-i(vin)/v(in))/(2*pi*frequency)
meas ac input_cap_f find cin at=800meg
let gin = real(-i(vin)/v(in))
meas ac input_conductance find gin at=800meg
let input_res_kohm = 1e-3/input_conductance
echo "input_res_kohm = $&input_res_kohm"

* TRANSIENT, MEASURED FROM CYCLE 90 ON
tran 25p 125n
let supply = v(vdd)[0]
let t1 = 90*1.25n
let t2 = 98*1.25n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let rise_at = -1
let fall_at = -1
let next_rise = -1
let delay_low = -1
let delay_high = -1
let supply_current = 1
meas tran rise_at when v(out)=$&half rise=1 td=$&t1
meas tran fall_at when v(out)=$&half fall=1 td=$&rise_at
meas tran next_rise when v(out)=$&half rise=1 td=$&fall_at
let duty_pct = 100*(fall_at-rise_at)/(next_rise-rise_at)
echo "duty_pct = $&duty_pct"
meas tran rise_time trig v(out) val=$&low rise=1 td=$&fall_at targ v(out) val=$&high rise=1 td=$&fall_at
meas tran fall_time trig v(out) val=$&high fall=1 td=$&rise_at targ v(out) val=$&low fall=1 td=$&rise_at
meas tran delay_nom trig v(src) val=0.6 rise=1 td=$&t1 targ v(out) val=$&half rise=1 td=$&t1

* DELAY AGAINST INPUT SWING, 1.0 TO 1.3 V
meas tran delay_low trig v(srclow) val=0.5 rise=1 td=$&t1 targ v(outlow) val=$&half rise=1 td=$&t1
meas tran delay_high trig v(srchigh) val=0.65 rise=1 td=$&t1 targ v(outhigh) val=$&half rise=1 td=$&t1
let delay_swing_ps_per_100mv = 1e12*(delay_low-delay_high)/3
echo "delay_swing_ps_per_100mv = $&delay_swing_ps_per_100mv"

* POWER OVER EIGHT CYCLES
meas tran supply_current avg i(vddb) from=$&t1 to=$&t2
let buffer_power_uw = -1e6*supply_current*supply
echo "buffer_power_uw = $&buffer_power_uw"
.endc
.end
