ugb: offset, tracking, load regulation, supply current, step response and input capacitance
.include header.spice
.include cells.spice
.option method=trap

* BIAS REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd vbn 10u
xref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUFFER UNDER TEST
vin inp 0 dc 0.9 ac 1 pwl(0 0.85 2n 0.85 2.1n 0.95 30n 0.95 30.1n 0.85 60n 0.85)
vbuf vdd_buf 0 {vdd}
x1 inp out vbn vdd_buf vss ugb
xload out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
iload out 0 0

.control
* OFFSET AND TRACKING
foreach level 500 600 900 1200 1300
  alter vin dc = $level / 1000
  op
  let offset_{$level}_mv = 1000 * (v(out) - v(inp))
  print offset_{$level}_mv
end
alter vin dc = 0.9
dc vin 0.5 1.3 0.01
let track = abs(v(out) - v(inp))
let tracking_max_mv = 1000 * vecmax(track)
print tracking_max_mv

* SUPPLY CURRENT AT MID WINDOW
op
let iq_ua = -1e6 * i(vbuf)
print iq_ua

* LOAD REGULATION AT MID WINDOW
* 100 uA covers the 84 uA of one-sided pumping at code 7.
foreach load 30 60 100
  alter iload dc = $load * 1e-6
  op
  let offset_sink_{$load}ua_mv = 1000 * (v(out) - v(inp))
  print offset_sink_{$load}ua_mv
  alter iload dc = -$load * 1e-6
  op
  let offset_source_{$load}ua_mv = 1000 * (v(out) - v(inp))
  print offset_source_{$load}ua_mv
end
alter iload dc = 0

* SMALL-SIGNAL BANDWIDTH AND INPUT CAPACITANCE
ac dec 50 1meg 10g
meas ac bw_closed_mhz when vdb(out) = -3
let bw_closed_mhz = bw_closed_mhz / 1e6
print bw_closed_mhz
meas ac peak_db max vdb(out)
let cin = imag(i(vin)) / (2 * pi * frequency)
meas ac cin_100m find cin at = 100e6
let cin_ff = abs(cin_100m) * 1e15
print cin_ff

* STEP RESPONSE, 100 MV
* The 1% band is taken about each settled value, so the static offset is not counted twice.
tran 5p 60n
meas tran high_final find v(out) at = 29.9n
meas tran low_final find v(out) at = 59.9n
let high_band = high_final - 1m
let low_band = low_final + 1m
meas tran rise_cross when v(out) = $&high_band rise = 1
meas tran fall_cross when v(out) = $&low_band fall = 1
meas tran high_peak max v(out) from = 2n to = 30n
let settle_rise_ns = (rise_cross - 2.1e-9) * 1e9
let settle_fall_ns = (fall_cross - 30.1e-9) * 1e9
let overshoot_pct = (high_peak - high_final) / 0.1 * 100
print settle_rise_ns settle_fall_ns overshoot_pct
.endc
.end
