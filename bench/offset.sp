static phase offset: net charge a cycle into the filter against phase error, cell-driven pump and filter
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
* fb rises 100 ps before and 50 ps after ref_d's nominal edge at tt. The errors used are measured from
* ref_d's own edges.
vref ref_src 0 pulse(0 {vdd} 5n {tedge} {tedge} {tref/2-tedge} {tref})
vfb_early fb_early_src 0 pulse(0 {vdd} {5.27n-100p} {tedge} {tedge} {tref/2-tedge} {tref})
vfb_late fb_late_src 0 pulse(0 {vdd} {5.27n+50p} {tedge} {tedge} {tref/2-tedge} {tref})

* CALIBRATION PACKET
* A known charge into vint at mid-phi1 of every cycle gives the filter's total capacitance.
ical 0 cal_vint pulse(0 {qcal/1n} 7.5n 10p 10p 0.99n {tref})

.subckt loop_cells ref_src fb_src vmid_src vbp_cp vbn_cp vbn vdd vctrl vint
rref ref_src ref 200
rfb fb_src fb 200
rmid vmid_src vmid 200
rhold 0 hold 1k
ren vdd en 1k
ren0 vdd pump_en0 1k
ren1 0 pump_en1 1k
ren2 vdd pump_en2 1k
xnoc ref phi1 phi1b phi2 phi2b ref_d vdd 0 nonoverlap
xpfd ref_d fb en up upb dn dnb lock_ok vbn_cp vdd 0 pfd
xcp up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl vbp_cp vbn_cp vbn vdd 0 charge_pump
xf vctrl vint vmid hold phi1 phi1b phi2 phi2b vdd 0 sc_filter
* ring input on vctrl, nets between the blocks
xload vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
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

xearly ref_src fb_early_src vmid_src vbp_cp vbn_cp vbn vdd early_vctrl early_vint loop_cells
xlate ref_src fb_late_src vmid_src vbp_cp vbn_cp vbn vdd late_vctrl late_vint loop_cells
xcal ref_src fb_late_src vmid_src vbp_cp vbn_cp vbn vdd cal_vctrl cal_vint loop_cells
.ic v(early_vctrl)={vop} v(early_vint)={vop} v(late_vctrl)={vop} v(late_vint)={vop} v(cal_vctrl)={vop} v(cal_vint)={vop}

.control
tran 25p 66n

* PHASE ERROR AT THE PFD, CYCLE 5
let half = 0.5 * v(vdd)[0]
meas tran ref_edge when v(xlate.ref_d)=$&half rise=5
foreach case early late
  meas tran fb_{$case} when v(x{$case}.fb)=$&half rise=5
  let error_{$case} = fb_{$case} - ref_edge
end

* DRIFT OF VINT A CYCLE OVER CYCLES 2 TO 6
* vint is read 0.3 ns before a reference edge, where phi1 is high and no switch moves.
foreach case early late cal
  meas tran start_{$case} find v({$case}_vint) at=24.7n
  meas tran stop_{$case} find v({$case}_vint) at=64.7n
  let drift_{$case} = (stop_{$case} - start_{$case}) / 4
end

* CAPACITANCE, THEN THE LINE THROUGH BOTH ERRORS
let ctotal = $&qcal / (drift_cal - drift_late)
let slope = (drift_late - drift_early) / (error_late - error_early)
let intercept = drift_late - slope * error_late
let offset_ps = -1e12 * intercept / slope
let offset_magnitude_ps = abs(offset_ps)
let offset_charge_fc = 1e15 * ctotal * intercept
let icp_ua = 1e6 * ctotal * slope
let ctotal_pf = 1e12 * ctotal
print offset_ps offset_magnitude_ps offset_charge_fc icp_ua ctotal_pf
.endc
.end
