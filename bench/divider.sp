divider count and power at 800 MHz, 1.1 GHz and 2 GHz
.include header.spice
.include cells.spice
.option method=trap

.param edge=80p
.param release=4.3n

* SUPPLIES AND RESET
vss vss 0 0
vdd800 vdd800 0 {vdd}
vdd1100 vdd1100 0 {vdd}
vdd2000 vdd2000 0 {vdd}
vrst rstsrc 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rrst rstsrc rstb 1k

* 800 MHZ
vclk800 src800 0 pulse(0 {vdd} 0 {edge} {edge} {1.25n/2-edge} 1.25n)
rclk800 src800 clk800 500
xdiv800 clk800 fb800 div16_800 rstb vdd800 vss divider
xpfd800 fb800 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt800 div16_800 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

* 1.1 GHZ
vclk1100 src1100 0 pulse(0 {vdd} 0 {edge} {edge} {0.909n/2-edge} 0.909n)
rclk1100 src1100 clk1100 500
xdiv1100 clk1100 fb1100 div16_1100 rstb vdd1100 vss divider
xpfd1100 fb1100 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt1100 div16_1100 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

* 2 GHZ
vclk2000 src2000 0 pulse(0 {vdd} 0 {edge} {edge} {0.5n/2-edge} 0.5n)
rclk2000 src2000 clk2000 500
xdiv2000 clk2000 fb2000 div16_2000 rstb vdd2000 vss divider
xpfd2000 fb2000 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt2000 div16_2000 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

.control
tran 10p 430n
let supply = v(vdd800)[0]
let half = supply/2
let n = length(time)
let last = n-1
let before = n-2
let t = time[1,$&last]

* EDGE COUNTS, 40 FB PERIODS AND 20 DIV16 PERIODS FROM THE SECOND EDGE AFTER RELEASE
foreach rate 800 1100 2000
  let fb_start = -1
  let fb_stop = -1
  let div16_start = -1
  let div16_stop = -1
  meas tran fb_start when v(fb$rate)=$&half rise=2
  meas tran fb_stop when v(fb$rate)=$&half rise=42
  meas tran div16_start when v(div16_$rate)=$&half rise=2
  meas tran div16_stop when v(div16_$rate)=$&half rise=22
  let high = v(clk$rate) gt half
  let rises = high[1,$&last] gt high[0,$&before]
  let window = (t gt fb_start) and (t le fb_stop)
  let fb_ratio = mean(rises*window)*length(rises)/40
  let high = v(fb$rate) gt half
  let rises = high[1,$&last] gt high[0,$&before]
  let window = (t gt div16_start) and (t le div16_stop)
  let div16_ratio = mean(rises*window)*length(rises)/20
  echo "fb_ratio_$rate = $&fb_ratio"
  echo "div16_ratio_$rate = $&div16_ratio"
end

* POWER AT 800 MHZ OVER 16 DIV16 PERIODS
let supply_current = 1
meas tran supply_current avg i(vdd800) from=80n to=400n
let divider_power_uw = -1e6*supply_current*supply
echo "divider_power_uw = $&divider_power_uw"
.endc
.end
