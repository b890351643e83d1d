bias wait: bias cell vmid and sc_filter hold charge vctrl and vint from 0 V
.include header.spice
.include cells.spice
.option method=trap

.param tref=10n
.param tedge=100p

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE AND ENABLE
vref ref_src 0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_src ref 200
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 1k
vhold hold_src 0 {vdd}
rhold hold_src hold 1k

* BIAS
xbias en ref vbp_cp vbn_cp vbn ibias vmid vdd 0 bias
* ring DAC reference, pump and UGB gates
xibias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvbp vbp_cp 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcvbn_cp vbn_cp 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcvbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* PHASES AND FILTER
xnoc ref phi1 phi1b phi2 phi2b ref_d vdd 0 nonoverlap
xref_d ref_d 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xf vctrl vint vmid hold phi1 phi1b phi2 phi2b vdd 0 sc_filter
* ring input and pump output on vctrl
xload vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.tran 20p 200n

.control
run

* 160 NS AFTER EN
meas tran vc_end find v(vctrl) at=180.05n
meas tran vi_end find v(vint) at=180.05n
meas tran vm_end find v(vmid) at=180.05n
let r8_vctrl_error_pct = 100 * (vc_end - vm_end) / vm_end
let r8_vint_error_pct = 100 * (vi_end - vm_end) / vm_end
meas tran vdd_end find v(vdd) at=180.05n
let r8_vmid_error_pct = 100 * (vm_end - vdd_end / 2) / (vdd_end / 2)
print r8_vctrl_error_pct r8_vint_error_pct r8_vmid_error_pct
wrdata r8_waves v(vmid) v(vint) v(vctrl)
.endc
.end
