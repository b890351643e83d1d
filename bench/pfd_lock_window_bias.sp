pfd_lock_window_bias: the pump reference at 100 and 75 MHz, settled for the lock_ok window bench
.include header.spice
.include cells.spice

.option method=trap
* A loose tolerance halves the run; vbn_cp moved by 0.1 mV against the default at tt, 100 and 75 MHz.
.option reltol=1e-2
.param tr=100p

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven_src en_src 0 {vdd}
ren en_src en 500

* REFERENCES
vref100 src100 0 pulse(0 {vdd} 1n {tr} {tr} {5n-tr} 10n)
rref100 src100 ref100 200
vref75 src75 0 pulse(0 {vdd} 1n {tr} {tr} {6.6667n-tr} 13.3333n)
rref75 src75 ref75 200

* BIAS AT EACH REFERENCE
xbias100 en ref100 vbp_cp100 vbn_cp100 vbn100 ibias100 vmid100 vdd 0 bias
xbias75 en ref75 vbp_cp75 vbn_cp75 vbn75 ibias75 vmid75 vdd 0 bias
xring100 ibias100 ibias100 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xring75 ibias75 ibias75 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw100 vbn_cp100 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xw75 vbn_cp75 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* The settled state at tt, taken just before a reference edge, so that every corner starts close.
.ic v(vbp_cp100)=0.514 v(vbn_cp100)=0.804 v(vbn100)=0.784 v(vmid100)=0.898 v(xbias100.vbp_bm)=0.898
+ v(xbias100.rsrc)=0.097 v(xbias100.start)=0.039 v(xbias100.xsc)=0.905 v(xbias100.sca)=1.267
+ v(xbias100.vref)=0.900 v(xbias100.sct)=0.304 v(xbias100.gsc)=1.583 v(xbias100.draw)=0.995
+ v(xbias100.dsc)=0.990 v(xbias100.dtop)=1.797 v(xbias100.vma)=1.151 v(xbias100.vrep)=0.897
+ v(xbias100.vmt)=0.298 v(xbias100.vmb)=1.099 v(xbias100.gvm)=1.597 v(xbias100.vmz)=1.099
.ic v(vbp_cp75)=0.553 v(vbn_cp75)=0.774 v(vbn75)=0.784 v(vmid75)=0.899 v(xbias75.vbp_bm)=0.898
+ v(xbias75.rsrc)=0.097 v(xbias75.start)=0.039 v(xbias75.xsc)=0.907 v(xbias75.sca)=1.269
+ v(xbias75.vref)=0.900 v(xbias75.sct)=0.305 v(xbias75.gsc)=1.562 v(xbias75.draw)=1.040
+ v(xbias75.dsc)=1.034 v(xbias75.dtop)=1.797 v(xbias75.vma)=1.151 v(xbias75.vrep)=0.897
+ v(xbias75.vmt)=0.299 v(xbias75.vmb)=1.098 v(xbias75.gvm)=1.598 v(xbias75.vmz)=1.099

.tran 100p 601n 0 2n

* SETTLED VALUES
* Four reference cycles at the end, and the same span 40 ns earlier to show that the servo has settled.
.meas tran vbn_cp_100_v avg v(vbn_cp100) from=561n to=601n
.meas tran vbn_cp_75_v avg v(vbn_cp75) from=547.667n to=601n
.meas tran early_100 avg v(vbn_cp100) from=521n to=561n
.meas tran early_75 avg v(vbn_cp75) from=494.333n to=547.667n
.meas tran vbn_cp_settling_100_mv param='abs(vbn_cp_100_v-early_100)*1e3'
.meas tran vbn_cp_settling_75_mv param='abs(vbn_cp_75_v-early_75)*1e3'
.end
