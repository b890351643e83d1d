* sparrow_core: the analog loop
.subckt sparrow_core ref band0 band1 band2 band3 pump_en0 pump_en1 pump_en2 loop_en div_rstb hold bias_en
+ clk0 clk90 clk180 clk270 fb div16 lock_ok duty_en high0 high90 vdd vss

* REFERENCE PATH
xnoc ref phi1 phi1b phi2 phi2b ref_d vdd vss nonoverlap
xpfd ref_d fb loop_en up upb dn dnb lock_ok vbn_cp vdd vss pfd

* PUMP AND FILTER
xcp up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl vbp_cp vbn_cp vbn vdd vss charge_pump
xfilter vctrl vint vmid hold phi1 phi1b phi2 phi2b vdd vss sc_filter

* OSCILLATOR AND BUFFERS
xring vctrl band0 band1 band2 band3 p0 p90 p180 p270 ibias vdd vss ring
xbuf0 p0 clk0 vdd vss buffer
xbuf90 p90 clk90 vdd vss buffer
xbuf180 p180 clk180 vdd vss buffer
xbuf270 p270 clk270 vdd vss buffer

* DIVIDER
* The three phases that do not clock the divider see the same input through a stage held in reset.
xdiv clk0 fb div16 div_rstb vdd vss divider
xdummy90 clk90 dummy90_q dummy90_qb vss vdd vss tspc_div2
xdummy180 clk180 dummy180_q dummy180_qb vss vdd vss tspc_div2
xdummy270 clk270 dummy270_q dummy270_qb vss vdd vss tspc_div2

* DUTY-CYCLE MONITOR
xduty vdd vss duty_en ref clk0 clk90 clk180 clk270 high0 high90 duty_mon

* BIAS
xbias bias_en ref vbp_cp vbn_cp vbn ibias vmid vdd vss bias

* WIRE LOAD ESTIMATES
* Nets between blocks, about 60 to 120 um of metal 2 each until the core is drawn.
xw_ref_d ref_d vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_fb fb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_up up vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_upb upb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_dn dn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_dnb dnb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_phi1 phi1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_phi1b phi1b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_phi2 phi2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_phi2b phi2b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_vctrl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_vbn_cp vbn_cp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_p0 p0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xw_p90 p90 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xw_p180 p180 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xw_p270 p270 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xw_clk0 clk0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_clk90 clk90 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_clk180 clk180 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_clk270 clk270 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends sparrow_core
