bias wait with an ideal vmid: sc_filter hold charges vctrl and vint
.include header.spice
.include cells.spice
.option method=trap

.param tref=10n
.param tedge=100p

* SUPPLY
vdd vdd 0 {vdd}

* VMID SOURCE
* vdd/2 through 2 kOhm in place of the bias cell, switched on at 10 ns.
ven vmid_src 0 pulse(0 {vdd/2} 10n {tedge} {tedge} 1u 2u)
rmid vmid_src vmid 2k

* PHASES AND HOLD
vphi1 phi1_src 0 pulse(0 {vdd} 6.35n {tedge} {tedge} 8.5n {tref})
vphi1b phi1b_src 0 pulse({vdd} 0 6.35n {tedge} {tedge} 8.5n {tref})
vphi2 phi2_src 0 pulse(0 {vdd} 5.15n {tedge} {tedge} 0.9n {tref})
vphi2b phi2b_src 0 pulse({vdd} 0 5.15n {tedge} {tedge} 0.9n {tref})
rphi1 phi1_src phi1 200
rphi1b phi1b_src phi1b 200
rphi2 phi2_src phi2 200
rphi2b phi2b_src phi2b 200
vhold hold_src 0 {vdd}
rhold hold_src hold 1k

* FILTER
xf vctrl vint vmid hold phi1 phi1b phi2 phi2b vdd 0 sc_filter
xload vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ic v(vctrl)=0 v(vint)=0
.tran 20p 180n uic

.control
run
meas tran vc_end find v(vctrl) at=170n
meas tran vi_end find v(vint) at=170n
meas tran vm_end find v(vmid_src) at=170n
let r8i_vctrl_error_pct = 100 * (vc_end - vm_end) / vm_end
let r8i_vint_error_pct = 100 * (vi_end - vm_end) / vm_end
meas tran t_vint_99 when v(vint)=$&vm_end*0.99 rise=1
let r8i_vint_settle_ns = 1e9 * (t_vint_99 - 10.05n)
print r8i_vctrl_error_pct r8i_vint_error_pct r8i_vint_settle_ns
.endc
.end
