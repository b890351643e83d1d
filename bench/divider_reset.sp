divider reset release at eight phases of a 2 GHz clock
.include header.spice
.include cells.spice
.option method=trap

.param period=0.5n edge=80p

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vclk src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk src clk 500

* ONE DIVIDER PER RELEASE PHASE
vrst0 rstsrc0 0 pwl(0 0 10n 0 10.1n {vdd})
rrst0 rstsrc0 rstb0 1k
xdiv0 clk fb0 div16_0 rstb0 vdd vss divider
xpfd0 fb0 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt0 div16_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
vrst1 rstsrc1 0 pwl(0 0 10.0625n 0 10.1625n {vdd})
rrst1 rstsrc1 rstb1 1k
xdiv1 clk fb1 div16_1 rstb1 vdd vss divider
xpfd1 fb1 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt1 div16_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
vrst2 rstsrc2 0 pwl(0 0 10.125n 0 10.225n {vdd})
rrst2 rstsrc2 rstb2 1k
xdiv2 clk fb2 div16_2 rstb2 vdd vss divider
xpfd2 fb2 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt2 div16_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
vrst3 rstsrc3 0 pwl(0 0 10.1875n 0 10.2875n {vdd})
rrst3 rstsrc3 rstb3 1k
xdiv3 clk fb3 div16_3 rstb3 vdd vss divider
xpfd3 fb3 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt3 div16_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
vrst4 rstsrc4 0 pwl(0 0 10.25n 0 10.35n {vdd})
rrst4 rstsrc4 rstb4 1k
xdiv4 clk fb4 div16_4 rstb4 vdd vss divider
xpfd4 fb4 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt4 div16_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
vrst5 rstsrc5 0 pwl(0 0 10.3125n 0 10.4125n {vdd})
rrst5 rstsrc5 rstb5 1k
xdiv5 clk fb5 div16_5 rstb5 vdd vss divider
xpfd5 fb5 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt5 div16_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
vrst6 rstsrc6 0 pwl(0 0 10.375n 0 10.475n {vdd})
rrst6 rstsrc6 rstb6 1k
xdiv6 clk fb6 div16_6 rstb6 vdd vss divider
xpfd6 fb6 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt6 div16_6 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
vrst7 rstsrc7 0 pwl(0 0 10.4375n 0 10.5375n {vdd})
rrst7 rstsrc7 rstb7 1k
xdiv7 clk fb7 div16_7 rstb7 vdd vss divider
xpfd7 fb7 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt7 div16_7 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

.control
tran 10p 30n
let supply = v(vdd)[0]
let half = supply/2
let period = 0.5n

* FIRST EDGES AFTER RELEASE
foreach k 0 1 2 3 4 5 6 7
  let release = 10n + $k*62.5p + 50p
  let q_reset = -1
  let clk_edge = -1
  let q_rise = -1
  let q_fall = -1
  let fb_rise = -1
  let fb_next = -1
  meas tran q_reset max v(xdiv{$k}.half) from=5n to=$&release
  meas tran clk_edge when v(clk)=$&half rise=1 td=$&release
  meas tran q_rise when v(xdiv{$k}.half)=$&half rise=1 td=$&release
  meas tran q_fall when v(xdiv{$k}.half)=$&half fall=1 td=$&release
  meas tran fb_rise when v(fb$k)=$&half rise=1 td=$&release
  meas tran fb_next when v(fb$k)=$&half rise=2 td=$&release
  let clk_to_q_ps = 1e12*(q_rise-clk_edge)
  let first_high_periods = (q_fall-q_rise)/period
  let fb_first_periods = (fb_next-fb_rise)/period
  echo "release_$k: q_in_reset_max = $&q_reset clk_to_first_q_ps = $&clk_to_q_ps first_q_high_periods = $&first_high_periods first_fb_period_clk = $&fb_first_periods"
end
.endc
.end
