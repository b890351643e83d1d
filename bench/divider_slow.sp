divider at 300 MHz, last stage clocked at 37.5 MHz
.include header.spice
.include cells.spice
.option method=trap

.param period=3.333n edge=100p

* SUPPLY, RESET AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vrst rstsrc 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rstsrc rstb 1k
vclk src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk src clk 500

xdiv clk fb div16 rstb vdd vss divider
xpfd fb vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt div16 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

.control
tran 60p 1.2u
let supply = v(vdd)[0]
let half = supply/2
let n = length(time)
let last = n-1
let before = n-2
let t = time[1,$&last]

* EDGE COUNTS OVER 40 FB AND 20 DIV16 PERIODS
let fb_start = -1
let fb_stop = -1
let div16_start = -1
let div16_stop = -1
meas tran fb_start when v(fb)=$&half rise=2
meas tran fb_stop when v(fb)=$&half rise=42
meas tran div16_start when v(div16)=$&half rise=1
meas tran div16_stop when v(div16)=$&half rise=21
let high = v(clk) gt half
let rises = high[1,$&last] gt high[0,$&before]
let window = (t gt fb_start) and (t le fb_stop)
let fb_ratio_300 = mean(rises*window)*length(rises)/40
let high = v(fb) gt half
let rises = high[1,$&last] gt high[0,$&before]
let window = (t gt div16_start) and (t le div16_stop)
let div16_ratio_300 = mean(rises*window)*length(rises)/20
echo "fb_ratio_300 = $&fb_ratio_300"
echo "div16_ratio_300 = $&div16_ratio_300"

* HOLD OF THE LAST STAGE OVER ONE 13.3 NS CLOCK PHASE
let qbi_drift_mv = -1
let y_drift_mv = -1
let fb_fall = -1
let fb_rise = -1
meas tran fb_fall when v(fb)=$&half fall=20
meas tran fb_rise when v(fb)=$&half rise=21
let early = fb_fall + 0.5n
let late = fb_rise - 0.1n
let qbi_early = -1
let qbi_late = -1
meas tran qbi_early find v(xdiv.xstage4.qbi) at=$&early
meas tran qbi_late find v(xdiv.xstage4.qbi) at=$&late
let qbi_drift_mv = 1e3*abs(qbi_late-qbi_early)
let early = fb_rise + 0.5n
let fb_fall = -1
meas tran fb_fall when v(fb)=$&half fall=21
let late = fb_fall - 0.1n
let y_early = -1
let y_late = -1
meas tran y_early find v(xdiv.xstage4.y) at=$&early
meas tran y_late find v(xdiv.xstage4.y) at=$&late
let y_drift_mv = 1e3*abs(y_late-y_early)
echo "qbi_drift_mv = $&qbi_drift_mv"
echo "y_drift_mv = $&y_drift_mv"
.endc
.end
