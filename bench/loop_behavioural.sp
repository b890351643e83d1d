closed loop of behavioural blocks, band 9, 100 MHz reference
.include header.spice
.include bench/behavioural/nonoverlap.spice
.include bench/behavioural/pfd.spice
.include bench/behavioural/cp_slice.spice
.include bench/behavioural/ugb.spice
.include bench/behavioural/sc_filter.spice
.include bench/behavioural/ring.spice
.include bench/behavioural/buffer.spice
.include bench/behavioural/tspc_div2.spice
.include bench/behavioural/bias.spice
.include bench/behavioural/duty_mon.spice
.include spice/charge_pump.spice
.include spice/divider.spice
.include spice/sparrow_core.spice
vsupply vdd 0 {vdd}
vground vss 0 0
vref_src ref_src 0 pulse(0 {vdd} 5.0n 100p 100p 4.9n 10.0n)
rref ref_src ref 200
vband0_src band0_src 0 {vdd}
rband0 band0_src band0 500
vband1_src band1_src 0 0
rband1 band1_src band1 500
vband2_src band2_src 0 0
rband2 band2_src band2 500
vband3_src band3_src 0 {vdd}
rband3 band3_src band3 500
vpump_en0_src pump_en0_src 0 {vdd}
rpump_en0 pump_en0_src pump_en0 500
vpump_en1_src pump_en1_src 0 0
rpump_en1 pump_en1_src pump_en1 500
vpump_en2_src pump_en2_src 0 {vdd}
rpump_en2 pump_en2_src pump_en2 500
vloop_en_src loop_en_src 0 {vdd}
rloop_en loop_en_src loop_en 500
vhold_src hold_src 0 0
rhold hold_src hold 500
vbias_en_src bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 500
vrst_src div_rstb_src 0 pwl(0 0 20.4n 0 20.5n {vdd})
rdiv_rstb div_rstb_src div_rstb 500
xcore ref band0 band1 band2 band3 pump_en0 pump_en1 pump_en2 loop_en div_rstb hold bias_en
+ clk0 clk90 clk180 clk270 fb div16 lock_ok vss vss vss vdd vss sparrow_core
xcload_clk0 clk0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcload_clk90 clk90 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcload_clk180 clk180 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcload_clk270 clk270 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcload_div16 div16 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcload_lock lock_ok vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ic v(xcore.vctrl)=0.8653 v(xcore.vint)=0.8653 v(xcore.p0)=0 v(xcore.p180)={vdd}
.option method=trap
.save v(ref) v(xcore.ref_d) v(fb) v(clk0) v(xcore.vctrl) v(xcore.vint) i(vsupply)
.tran 20p 2000n 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(xcore.ref_d) v(fb) v(clk0) v(xcore.vctrl) v(xcore.vint) i(vsupply)
.endc
.end
