held proportional step for +-0.5 ns phase errors, sc_filter with ideal phases and with its neighbour cells
.include header.spice
.include cells.spice
.option method=trap

.param tref=10n
.param tedge=100p

* SUPPLY
vdd vdd 0 {vdd}
vset vset 0 {vdd/2}

* IDEAL PHASES
* ref rises at 0 and falls at 5 ns. At the 50% points phi1 falls at 5.0 ns, phi2 is high from 5.2 to 6.2 ns and phi1 returns at 6.4 ns.
vphi1 phi1_src 0 pulse(0 {vdd} 6.35n {tedge} {tedge} 8.5n {tref})
vphi1b phi1b_src 0 pulse({vdd} 0 6.35n {tedge} {tedge} 8.5n {tref})
vphi2 phi2_src 0 pulse(0 {vdd} 5.15n {tedge} {tedge} 0.9n {tref})
vphi2b phi2b_src 0 pulse({vdd} 0 5.15n {tedge} {tedge} 0.9n {tref})
vhold hold_src 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)

.subckt filter_cell vset vdd phi1_src phi1b_src phi2_src phi2b_src hold_src vctrl vint
rphi1 phi1_src phi1 200
rphi1b phi1b_src phi1b 200
rphi2 phi2_src phi2 200
rphi2b phi2b_src phi2b 200
rhold hold_src hold 1k
rmid vset vmid 200
xf vctrl vint vmid hold phi1 phi1b phi2 phi2b vdd 0 sc_filter
* ring input and pump output on vctrl
xload vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends

xpkt vset vdd phi1_src phi1b_src phi2_src phi2b_src hold_src vctrl vint filter_cell
xquiet vset vdd phi1_src phi1b_src phi2_src phi2b_src hold_src quiet_vctrl quiet_vint filter_cell

* PUMP PACKETS
* UP for 0.5 ns in cycle 6 and DN for 0.5 ns in cycle 9, both centred 0.6 ns after ref rises.
ipkt 0 vctrl pwl(0 0 60.3n 0 60.35n 60u 60.85n 60u 60.9n 0 90.3n 0 90.35n -60u 90.85n -60u 90.9n 0)

* CELL-DRIVEN CHAIN
* nonoverlap makes the phases and ref_d, pfd compares ref_d with fb, and charge_pump at code 5 drives vctrl.
vref ref_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tref/2-tedge} {tref})
vfb_quiet fb_quiet_src 0 pulse(0 {vdd} 0.22n {tedge} {tedge} {tref/2-tedge} {tref})
* fb follows ref_d except in cycle 6 (0.5 ns late, UP) and cycle 9 (0.5 ns early, DN).
vfb_err fb_err_src 0 pwl(0 0 0.22n 0 0.32n {vdd} 5.22n {vdd} 5.32n 0 10.22n 0 10.32n {vdd} 15.22n {vdd}
+ 15.32n 0 20.22n 0 20.32n {vdd} 25.22n {vdd} 25.32n 0 30.22n 0 30.32n {vdd} 35.22n {vdd}
+ 35.32n 0 40.22n 0 40.32n {vdd} 45.22n {vdd} 45.32n 0 50.22n 0 50.32n {vdd} 55.22n {vdd}
+ 55.32n 0 60.72n 0 60.82n {vdd} 65.22n {vdd} 65.32n 0 70.22n 0 70.32n {vdd} 75.22n {vdd}
+ 75.32n 0 80.22n 0 80.32n {vdd} 85.22n {vdd} 85.32n 0 89.72n 0 89.82n {vdd} 95.22n {vdd}
+ 95.32n 0 100.22n 0 100.32n {vdd} 105.22n {vdd} 105.32n 0)

iref_p vbp_cp 0 12u
xref_p vbp_cp vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_n vdd vbn_cp 12u
xref_n vbn_cp vbn_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_b vdd vbn 10u
xref_b vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.subckt loop_cells ref_src fb_src vset hold_src vbp_cp vbn_cp vbn vdd vctrl vint
rref ref_src ref 200
rfb fb_src fb 200
rhold hold_src hold 1k
rmid vset vmid 200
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

xcells_err ref_src fb_err_src vset hold_src vbp_cp vbn_cp vbn vdd cells_vctrl cells_vint loop_cells
xcells_quiet ref_src fb_quiet_src vset hold_src vbp_cp vbn_cp vbn vdd cells_quiet_vctrl cells_quiet_vint loop_cells

.tran 20p 110n

.control
run
let vp = v(vctrl) - v(vint) - (v(quiet_vctrl) - v(quiet_vint))

* UP PACKET
meas tran pos_base find vp at=60.2n
meas tran pos_top find vp at=61.5n
let r1_step_pos_mv = 1e3 * (pos_top - pos_base)
let pos_half = pos_base + (pos_top - pos_base) / 2
meas tran pos_t_on when vp=$&pos_half rise=1 from=60.2n to=61.5n
meas tran pos_t_off when vp=$&pos_half fall=1 from=61.5n to=70n
let r1_hold_pos_ns = 1e9 * (pos_t_off - pos_t_on)

* DN PACKET
meas tran neg_base find vp at=90.2n
meas tran neg_top find vp at=91.5n
let r1_step_neg_mv = 1e3 * (neg_top - neg_base)
let neg_half = neg_base + (neg_top - neg_base) / 2
meas tran neg_t_on when vp=$&neg_half fall=1 from=90.2n to=91.5n
meas tran neg_t_off when vp=$&neg_half rise=1 from=91.5n to=100n
let r1_hold_neg_ns = 1e9 * (neg_t_off - neg_t_on)

* RATIOS
* The ideal packet starts 0.35 ns after the rising edge and the ideal phi2 at 5.15 ns, so the target hold is 4.8 ns.
let r1_step_ratio = -r1_step_neg_mv / r1_step_pos_mv
let r1_hold_ratio = r1_hold_neg_ns / r1_hold_pos_ns
let r1_hold_pos_to_target = r1_hold_pos_ns / 4.8
let r1_hold_neg_to_target = r1_hold_neg_ns / 4.8
print r1_step_pos_mv r1_step_neg_mv r1_step_ratio
print r1_hold_pos_ns r1_hold_neg_ns r1_hold_ratio r1_hold_pos_to_target r1_hold_neg_to_target
* CELL-DRIVEN CHAIN
let vpc = v(cells_vctrl) - v(cells_vint) - (v(cells_quiet_vctrl) - v(cells_quiet_vint))
meas tran cpos_base find vpc at=60.1n
meas tran cpos_top find vpc at=62n
let r1c_step_pos_mv = 1e3 * (cpos_top - cpos_base)
let cpos_half = cpos_base + (cpos_top - cpos_base) / 2
meas tran cpos_t_on when vpc=$&cpos_half rise=1 from=60.1n to=62n
meas tran cpos_t_off when vpc=$&cpos_half fall=1 from=62n to=70n
let r1c_hold_pos_ns = 1e9 * (cpos_t_off - cpos_t_on)
meas tran cneg_base find vpc at=89.6n
meas tran cneg_top find vpc at=92n
let r1c_step_neg_mv = 1e3 * (cneg_top - cneg_base)
let cneg_half = cneg_base + (cneg_top - cneg_base) / 2
meas tran cneg_t_on when vpc=$&cneg_half fall=1 from=89.6n to=92n
meas tran cneg_t_off when vpc=$&cneg_half rise=1 from=92n to=100n
let r1c_hold_neg_ns = 1e9 * (cneg_t_off - cneg_t_on)
let r1c_step_ratio = -r1c_step_neg_mv / r1c_step_pos_mv
let r1c_hold_ratio = r1c_hold_neg_ns / r1c_hold_pos_ns
* With the cells, the event lands at ref_d (0.2 ns after the rising edge) and phi2 starts 0.8 ns after the
* falling edge, so the target hold is 5.6 ns.
let r1c_hold_pos_to_target = r1c_hold_pos_ns / 5.6
let r1c_hold_neg_to_target = r1c_hold_neg_ns / 5.6
print r1c_step_pos_mv r1c_step_neg_mv r1c_step_ratio
print r1c_hold_pos_ns r1c_hold_neg_ns r1c_hold_ratio r1c_hold_pos_to_target r1c_hold_neg_to_target

* RESIDUAL AFTER THE EXCHANGE
* Read after phi1 has returned and before the next reference edge, at every corner.
meas tran pos_after find vp at=69.5n
meas tran neg_after find vp at=99.5n
let r1_residual_pos_mv = 1e3 * (pos_after - pos_base)
let r1_residual_neg_mv = 1e3 * (neg_after - neg_base)
meas tran cpos_after find vpc at=69.5n
meas tran cneg_after find vpc at=99.5n
let r1c_residual_pos_mv = 1e3 * (cpos_after - cpos_base)
let r1c_residual_neg_mv = 1e3 * (cneg_after - cneg_base)
print r1_residual_pos_mv r1_residual_neg_mv r1c_residual_pos_mv r1c_residual_neg_mv
wrdata r1_waves v(vctrl) v(vint) v(quiet_vctrl) v(quiet_vint) v(cells_vctrl) v(cells_vint) v(cells_quiet_vctrl) v(cells_quiet_vint)
.endc
.end
