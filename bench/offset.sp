static phase offset and pump gain: net charge a cycle into the filter at four phase errors, cell-driven pump and filter
.include header.spice
.include cells.spice
.option method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13

.param tref=10n
.param tedge=100p
.param qcal=5f
.csparam qcal={qcal}

* OPERATING POINT
* vctrl of the band nearest 800 MHz, as the loop bench finds it. The deck knows the corner only by its supply.
.param vop={vdd < 1.75 ? 0.91 : (vdd > 1.85 ? 0.75 : 0.79)}

* SUPPLY AND PUMP BIAS
* vbp_cp is made from vbn_cp as in the bias cell, so the pump's up and down currents match as they do in the core.
vdd vdd 0 {vdd}
vmid vmid_src 0 {vdd/2}
iref_n vdd vbn_cp 12u
xref_n vbn_cp vbn_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_p vbp_cp vbn_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xref_p vbp_cp vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_b vdd vbn 10u
xref_b vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw_vbn_cp vbn_cp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xw_vbp_cp vbp_cp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* REFERENCE AND FEEDBACK
* fb comes from a tspc_div2 clocked at twice the reference, so it reaches the pfd with the divider's own edge
* and load. Its clock-to-q latency is measured in a short first run and removed before the main one.
.param latency=0.3n
.param aim=5.27n
vref ref_src 0 pulse(0 {vdd} 5n {tedge} {tedge} {tref/2-tedge} {tref})
vclk_m500 clk_m500_src 0 pulse(0 {vdd} {aim-latency-500p} {tedge} {tedge} {tref/4-tedge} {tref/2})
vclk_m20 clk_m20_src 0 pulse(0 {vdd} {aim-latency-20p} {tedge} {tedge} {tref/4-tedge} {tref/2})
vclk_p20 clk_p20_src 0 pulse(0 {vdd} {aim-latency+20p} {tedge} {tedge} {tref/4-tedge} {tref/2})
vclk_p500 clk_p500_src 0 pulse(0 {vdd} {aim-latency+500p} {tedge} {tedge} {tref/4-tedge} {tref/2})
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})

* CALIBRATION PACKET
* A known charge into vint at mid-phi1 of every cycle gives the filter's total capacitance.
ical 0 cal_vint pulse(0 {qcal/1n} 7.5n 10p 10p 0.99n {tref})

.subckt loop_cells ref_src clk_src rst_src vmid_src vbp_cp vbn_cp vbn vdd vctrl vint
rref ref_src ref 200
rclk clk_src clk 200
rrst rst_src rstb 1k
rmid vmid_src vmid 200
rhold 0 hold 1k
ren vdd en 1k
ren0 vdd pump_en0 1k
ren1 0 pump_en1 1k
ren2 vdd pump_en2 1k
xdiv clk fb fbb rstb vdd 0 tspc_div2
xcount fb div16 div16b rstb vdd 0 tspc_div2
xnoc ref phi1 phi1b phi2 phi2b ref_d vdd 0 nonoverlap
xpfd ref_d fb en up upb dn dnb lock_ok vbn_cp vdd 0 pfd
xcp up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl vbp_cp vbn_cp vbn vdd 0 charge_pump
xf vctrl vint vmid hold phi1 phi1b phi2 phi2b vdd 0 sc_filter
* ring input on vctrl, the counter's load, nets between the blocks
xload vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xw_div16 div16 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xw_ref_d ref_d 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_fb fb 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_up up 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_upb upb 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_dn dn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_dnb dnb 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_phi1 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_phi1b phi1b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_phi2 phi2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_phi2b phi2b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_lock lock_ok 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends

xm500 ref_src clk_m500_src rst_src vmid_src vbp_cp vbn_cp vbn vdd m500_vctrl m500_vint loop_cells
xm20 ref_src clk_m20_src rst_src vmid_src vbp_cp vbn_cp vbn vdd m20_vctrl m20_vint loop_cells
xp20 ref_src clk_p20_src rst_src vmid_src vbp_cp vbn_cp vbn vdd p20_vctrl p20_vint loop_cells
xp500 ref_src clk_p500_src rst_src vmid_src vbp_cp vbn_cp vbn vdd p500_vctrl p500_vint loop_cells
xcal ref_src clk_p20_src rst_src vmid_src vbp_cp vbn_cp vbn vdd cal_vctrl cal_vint loop_cells
.ic v(m500_vctrl)={vop} v(m500_vint)={vop} v(m20_vctrl)={vop} v(m20_vint)={vop} v(p20_vctrl)={vop}
+ v(p20_vint)={vop} v(p500_vctrl)={vop} v(p500_vint)={vop} v(cal_vctrl)={vop} v(cal_vint)={vop}

.control

* LATENCY OF THE FB STAGE
* The p20 case runs for two cycles, and the clock source moves by whatever its first error lacks of +20 ps.
tran 25p 17n
let half = 0.5 * v(vdd)[0]
meas tran ref_first when v(xp20.ref_d)=$&half rise=2
meas tran fb_first when v(xp20.fb)=$&half rise=2
let latency_s = 0.3e-9 + fb_first - ref_first - 20e-12
alterparam latency = $&latency_s
reset
tran 25p 66n
let half = 0.5 * v(vdd)[0]

* PHASE ERROR AT THE PFD, CYCLE 5
meas tran ref_edge when v(xp20.ref_d)=$&half rise=5
foreach case m500 m20 p20 p500
  meas tran fb_{$case} when v(x{$case}.fb)=$&half rise=5
  let error_{$case} = fb_{$case} - ref_edge
end

* EDGES AT THE PFD, CYCLE 5
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
foreach node ref_d fb
  meas tran {$node}_low when v(xp20.{$node})=$&low rise=5
  meas tran {$node}_high when v(xp20.{$node})=$&high rise=5
  let {$node}_rise_ps = 1e12 * ({$node}_high - {$node}_low)
end

* PULSE SWING AT THE PUMP, CYCLE 5
* At +-20 ps the shorter of each pair must still reach the rails on the seven slices' gates.
foreach case m20 p20
  meas tran up_peak_{$case} max v(x{$case}.up) from=45n to=47n
  meas tran dn_peak_{$case} max v(x{$case}.dn) from=45n to=47n
  meas tran upb_floor_{$case} min v(x{$case}.upb) from=45n to=47n
  meas tran dnb_floor_{$case} min v(x{$case}.dnb) from=45n to=47n
end
compose peaks values $&up_peak_m20 $&dn_peak_m20 $&up_peak_p20 $&dn_peak_p20
compose floors values $&upb_floor_m20 $&dnb_floor_m20 $&upb_floor_p20 $&dnb_floor_p20
let short_pulse_peak_v = vecmin(peaks)
let short_pulse_floor_v = vecmax(floors)

* DRIFT OF VINT A CYCLE OVER CYCLES 2 TO 6
* vint is read 0.3 ns before a reference edge, where phi1 is high and no switch moves.
foreach case m500 m20 p20 p500 cal
  meas tran start_{$case} find v({$case}_vint) at=24.7n
  meas tran stop_{$case} find v({$case}_vint) at=64.7n
  let drift_{$case} = (stop_{$case} - start_{$case}) / 4
end

* CAPACITANCE, GAINS AND THE OFFSET OF THE SMALL-ERROR LINE
let ctotal = $&qcal / (drift_cal - drift_p20)
let slope_small = (drift_p20 - drift_m20) / (error_p20 - error_m20)
let slope_large = (drift_p500 - drift_m500) / (error_p500 - error_m500)
let intercept = drift_p20 - slope_small * error_p20
let offset_ps = -1e12 * intercept / slope_small
let offset_magnitude_ps = abs(offset_ps)
let offset_charge_fc = 1e15 * ctotal * intercept
let gain_small_ua = 1e6 * ctotal * slope_small
let gain_large_ua = 1e6 * ctotal * slope_large
let gain_ratio = gain_small_ua / gain_large_ua
let ctotal_pf = 1e12 * ctotal
let phase_m500_ps = 1e12 * error_m500
let phase_m20_ps = 1e12 * error_m20
let phase_p20_ps = 1e12 * error_p20
let phase_p500_ps = 1e12 * error_p500
print phase_m500_ps phase_m20_ps phase_p20_ps phase_p500_ps
print offset_ps offset_magnitude_ps offset_charge_fc gain_small_ua gain_large_ua gain_ratio ctotal_pf
print short_pulse_peak_v short_pulse_floor_v ref_d_rise_ps fb_rise_ps
.endc
.end
