bias start-up, currents, vmid and power at 100 and 75 MHz reference
.include header.spice
.include cells.spice

.param fref=100e6
.param tref={1/fref}
.param ramp_start={10*tref}
.param ramp_end={60*tref}
.param en_fall={500*tref}
.param en_rise={600*tref}
.param tstop={1100*tref}

* SUPPLIES
* The cell has its own supply so that its power excludes the test devices.
vcell vdd_cell 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd})
vtest vdd_test 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd})

* LOGIC INPUTS
ven en_src 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd} {en_fall} {vdd} {en_fall+100p} 0 {en_rise} 0 {en_rise+100p} {vdd})
ren en_src en 200
vref ref_src 0 pulse(0 {vdd} {ramp_end} 100p 100p {tref/2-100p} {tref})
rref ref_src ref 200

xbias en ref vbp_cp vbn_cp vbn ibias vmid vdd_cell 0 bias

* TEST DEVICES
* ibias ends in the ring's own pfet diode
vmib vdd_test ib_top 0
xdib ibias ibias ib_top ib_top sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

vdn dn_drain 0 0.9
xtn dn_drain vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
vdcn dcn_drain 0 0.9
xtcn dcn_drain vbn_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
vdcp dcp_drain 0 0.9
xtcp dcp_drain vbp_cp vdd_test vdd_test sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* vmid sees the open hold switches and its wire
xcvm vmid 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

.option method=trap

.control
set wr_singlescale
set wr_vecnames
foreach freq 100e6 75e6
  alterparam fref=$freq
  reset
  let tcyc = 1/$freq
  let tstop = 1100*tcyc
  tran 100p $&tstop uic
  let fmhz = $freq/1e6
  let wend = 1100*tcyc
  let wbeg = 1096*tcyc

  * currents and vmid after the second start
  meas tran ib avg i(vmib) from=$&wbeg to=$&wend
  meas tran ivbn avg i(vdn) from=$&wbeg to=$&wend
  meas tran icpn avg i(vdcn) from=$&wbeg to=$&wend
  meas tran icpp avg i(vdcp) from=$&wbeg to=$&wend
  meas tran icpp_pp pp i(vdcp) from=$&wbeg to=$&wend
  meas tran icpn_pp pp i(vdcn) from=$&wbeg to=$&wend
  meas tran vmid_v avg v(vmid) from=$&wbeg to=$&wend
  meas tran icell avg i(vcell) from=$&wbeg to=$&wend
  meas tran vsup avg v(vdd_cell) from=$&wbeg to=$&wend

  * after the supply ramp, before en falls
  let rbeg = 490*tcyc
  let rend = 500*tcyc
  meas tran ivbn_ramp avg i(vdn) from=$&rbeg to=$&rend
  meas tran icpp_ramp avg i(vdcp) from=$&rbeg to=$&rend
  meas tran vmid_ramp avg v(vmid) from=$&rbeg to=$&rend

  * en low
  let obeg = 590*tcyc
  let oend = 600*tcyc
  meas tran ib_off avg i(vmib) from=$&obeg to=$&oend
  meas tran ivbn_off avg i(vdn) from=$&obeg to=$&oend
  meas tran icpp_off avg i(vdcp) from=$&obeg to=$&oend
  meas tran icpn_off avg i(vdcn) from=$&obeg to=$&oend
  meas tran icell_off avg i(vcell) from=$&obeg to=$&oend

  * start and settling, last time outside 2% of the final value
  let ramp_done = 60*tcyc
  let enrise = 600*tcyc
  let enfall = 500*tcyc
  let out_vbn = abs(i(vdn) - ivbn) gt 0.02*abs(ivbn)
  let out_cpp = abs(i(vdcp) - icpp) gt 0.02*abs(icpp)
  let t_vbn_ramp = vecmax(time*out_vbn*(time lt enfall))
  let t_cpp_ramp = vecmax(time*out_cpp*(time lt enfall))
  let t_vbn_en = vecmax(time*out_vbn)
  let t_cpp_en = vecmax(time*out_cpp)

  let ibias_ua = abs(ib)*1e6
  let ivbn_ua = abs(ivbn)*1e6
  let icp_vbn_cp_ua = abs(icpn)*1e6
  let icp_vbp_cp_ua = abs(icpp)*1e6
  let ripple_vbp_cp_pct = 100*icpp_pp/abs(icpp)
  let ripple_vbn_cp_pct = 100*icpn_pp/abs(icpn)
  let vmid_over_vdd = vmid_v/vsup
  let power_uw = abs(icell)*vsup*1e6
  let ivbn_ramp_ua = abs(ivbn_ramp)*1e6
  let icp_vbp_cp_ramp_ua = abs(icpp_ramp)*1e6
  let off_sum_na = 1e9*(abs(ib_off) + abs(ivbn_off) + abs(icpp_off) + abs(icpn_off))
  let power_off_nw = abs(icell_off)*vsup*1e9
  let start_ramp_vbn_ns = (t_vbn_ramp - ramp_done)*1e9
  let start_ramp_cp_ns = (t_cpp_ramp - ramp_done)*1e9
  let start_en_vbn_ns = (t_vbn_en - enrise)*1e9
  let start_en_cp_ns = (t_cpp_en - enrise)*1e9

  echo "fref_mhz = $&fmhz"
  echo "ibias_ua = $&ibias_ua"
  echo "ivbn_ua = $&ivbn_ua"
  echo "icp_vbp_cp_ua = $&icp_vbp_cp_ua"
  echo "icp_vbn_cp_ua = $&icp_vbn_cp_ua"
  echo "ripple_vbp_cp_pct = $&ripple_vbp_cp_pct"
  echo "ripple_vbn_cp_pct = $&ripple_vbn_cp_pct"
  echo "vmid_v = $&vmid_v"
  echo "vmid_over_vdd = $&vmid_over_vdd"
  echo "power_uw = $&power_uw"
  echo "ivbn_ramp_ua = $&ivbn_ramp_ua"
  echo "icp_vbp_cp_ramp_ua = $&icp_vbp_cp_ramp_ua"
  echo "vmid_ramp_v = $&vmid_ramp"
  echo "off_sum_na = $&off_sum_na"
  echo "power_off_nw = $&power_off_nw"
  echo "start_ramp_vbn_ns = $&start_ramp_vbn_ns"
  echo "start_ramp_cp_ns = $&start_ramp_cp_ns"
  echo "start_en_vbn_ns = $&start_en_vbn_ns"
  echo "start_en_cp_ns = $&start_en_cp_ns"
  wrdata bias_{$freq}.txt v(vbn) v(vbp_cp) v(vbn_cp) v(vmid) i(vdcp) i(vdcn) i(vdn) i(vmib) v(xbias.xsc) v(xbias.gsc) v(en)
end
.endc

.end
