pfd: pulse widths, reset pulse, output skew and lock_ok at seven phase errors and a missing fb edge
.include header.spice
.include cells.spice

.option method=trap
.param tr=80p

* ENABLE AND REFERENCE
ven ensrc 0 pwl(0 0 3n 0 {3n+tr} {vdd})
ren ensrc en 1k
vref refsrc 0 pulse(0 {vdd} {12n-tr/2} {tr} {tr} {5n-tr} 10n)

* PUMP REFERENCE
* One pump unit at 100 MHz into a diode like the bias cell's; pfd_lock_window.sp uses the bias cell itself.
vdd_bias vdd_bias 0 {vdd}
iunit vdd_bias vbn_cp 12u
xunit vbn_cp vbn_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_unit vbn_cp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

.subckt pulse_load node
xc node 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
.ends
.subckt logic_load node
xc node 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
.ends

* FB -3.0 NS
vdd_m3p0 vdd_m3p0 0 {vdd}
rref_m3p0 refsrc ref_m3p0 500
vfb_m3p0 fbsrc_m3p0 0 pulse(0 {vdd} {9n-tr/2} {tr} {tr} {5n-tr} 10n)
rfb_m3p0 fbsrc_m3p0 fb_m3p0 500
x_m3p0 ref_m3p0 fb_m3p0 en up_m3p0 upb_m3p0 dn_m3p0 dnb_m3p0 lock_m3p0 vbn_cp vdd_m3p0 0 pfd
xl_up_m3p0 up_m3p0 pulse_load
xl_upb_m3p0 upb_m3p0 pulse_load
xl_dn_m3p0 dn_m3p0 pulse_load
xl_dnb_m3p0 dnb_m3p0 pulse_load
xl_lock_m3p0 lock_m3p0 logic_load

* FB -0.5 NS
vdd_m0p5 vdd_m0p5 0 {vdd}
rref_m0p5 refsrc ref_m0p5 500
vfb_m0p5 fbsrc_m0p5 0 pulse(0 {vdd} {11.5n-tr/2} {tr} {tr} {5n-tr} 10n)
rfb_m0p5 fbsrc_m0p5 fb_m0p5 500
x_m0p5 ref_m0p5 fb_m0p5 en up_m0p5 upb_m0p5 dn_m0p5 dnb_m0p5 lock_m0p5 vbn_cp vdd_m0p5 0 pfd
xl_up_m0p5 up_m0p5 pulse_load
xl_upb_m0p5 upb_m0p5 pulse_load
xl_dn_m0p5 dn_m0p5 pulse_load
xl_dnb_m0p5 dnb_m0p5 pulse_load
xl_lock_m0p5 lock_m0p5 logic_load

* FB -0.1 NS
vdd_m0p1 vdd_m0p1 0 {vdd}
rref_m0p1 refsrc ref_m0p1 500
vfb_m0p1 fbsrc_m0p1 0 pulse(0 {vdd} {11.9n-tr/2} {tr} {tr} {5n-tr} 10n)
rfb_m0p1 fbsrc_m0p1 fb_m0p1 500
x_m0p1 ref_m0p1 fb_m0p1 en up_m0p1 upb_m0p1 dn_m0p1 dnb_m0p1 lock_m0p1 vbn_cp vdd_m0p1 0 pfd
xl_up_m0p1 up_m0p1 pulse_load
xl_upb_m0p1 upb_m0p1 pulse_load
xl_dn_m0p1 dn_m0p1 pulse_load
xl_dnb_m0p1 dnb_m0p1 pulse_load
xl_lock_m0p1 lock_m0p1 logic_load

* FB +0.0 NS
vdd_zero vdd_zero 0 {vdd}
rref_zero refsrc ref_zero 500
vfb_zero fbsrc_zero 0 pulse(0 {vdd} {12n-tr/2} {tr} {tr} {5n-tr} 10n)
rfb_zero fbsrc_zero fb_zero 500
x_zero ref_zero fb_zero en up_zero upb_zero dn_zero dnb_zero lock_zero vbn_cp vdd_zero 0 pfd
xl_up_zero up_zero pulse_load
xl_upb_zero upb_zero pulse_load
xl_dn_zero dn_zero pulse_load
xl_dnb_zero dnb_zero pulse_load
xl_lock_zero lock_zero logic_load

* FB +0.1 NS
vdd_p0p1 vdd_p0p1 0 {vdd}
rref_p0p1 refsrc ref_p0p1 500
vfb_p0p1 fbsrc_p0p1 0 pulse(0 {vdd} {12.1n-tr/2} {tr} {tr} {5n-tr} 10n)
rfb_p0p1 fbsrc_p0p1 fb_p0p1 500
x_p0p1 ref_p0p1 fb_p0p1 en up_p0p1 upb_p0p1 dn_p0p1 dnb_p0p1 lock_p0p1 vbn_cp vdd_p0p1 0 pfd
xl_up_p0p1 up_p0p1 pulse_load
xl_upb_p0p1 upb_p0p1 pulse_load
xl_dn_p0p1 dn_p0p1 pulse_load
xl_dnb_p0p1 dnb_p0p1 pulse_load
xl_lock_p0p1 lock_p0p1 logic_load

* FB +0.5 NS
vdd_p0p5 vdd_p0p5 0 {vdd}
rref_p0p5 refsrc ref_p0p5 500
vfb_p0p5 fbsrc_p0p5 0 pulse(0 {vdd} {12.5n-tr/2} {tr} {tr} {5n-tr} 10n)
rfb_p0p5 fbsrc_p0p5 fb_p0p5 500
x_p0p5 ref_p0p5 fb_p0p5 en up_p0p5 upb_p0p5 dn_p0p5 dnb_p0p5 lock_p0p5 vbn_cp vdd_p0p5 0 pfd
xl_up_p0p5 up_p0p5 pulse_load
xl_upb_p0p5 upb_p0p5 pulse_load
xl_dn_p0p5 dn_p0p5 pulse_load
xl_dnb_p0p5 dnb_p0p5 pulse_load
xl_lock_p0p5 lock_p0p5 logic_load

* FB +2.0 NS
vdd_p2p0 vdd_p2p0 0 {vdd}
rref_p2p0 refsrc ref_p2p0 500
vfb_p2p0 fbsrc_p2p0 0 pulse(0 {vdd} {14n-tr/2} {tr} {tr} {5n-tr} 10n)
rfb_p2p0 fbsrc_p2p0 fb_p2p0 500
x_p2p0 ref_p2p0 fb_p2p0 en up_p2p0 upb_p2p0 dn_p2p0 dnb_p2p0 lock_p2p0 vbn_cp vdd_p2p0 0 pfd
xl_up_p2p0 up_p2p0 pulse_load
xl_upb_p2p0 upb_p2p0 pulse_load
xl_dn_p2p0 dn_p2p0 pulse_load
xl_dnb_p2p0 dnb_p2p0 pulse_load
xl_lock_p2p0 lock_p2p0 logic_load

* FB +0.0 NS, NO FB EDGE IN THE FIFTH CYCLE
vdd_miss vdd_miss 0 {vdd}
rref_miss refsrc ref_miss 500
vfb_miss fbsrc_miss 0 pwl(0 0
+ {12n-tr/2} 0 {12n+tr/2} {vdd} {17n-tr/2} {vdd} {17n+tr/2} 0
+ {22n-tr/2} 0 {22n+tr/2} {vdd} {27n-tr/2} {vdd} {27n+tr/2} 0
+ {32n-tr/2} 0 {32n+tr/2} {vdd} {37n-tr/2} {vdd} {37n+tr/2} 0
+ {42n-tr/2} 0 {42n+tr/2} {vdd} {47n-tr/2} {vdd} {47n+tr/2} 0
+ {62n-tr/2} 0 {62n+tr/2} {vdd} {67n-tr/2} {vdd} {67n+tr/2} 0
+ {72n-tr/2} 0 {72n+tr/2} {vdd} {77n-tr/2} {vdd} {77n+tr/2} 0
+ )
rfb_miss fbsrc_miss fb_miss 500
x_miss ref_miss fb_miss en up_miss upb_miss dn_miss dnb_miss lock_miss vbn_cp vdd_miss 0 pfd
xl_up_miss up_miss pulse_load
xl_upb_miss upb_miss pulse_load
xl_dn_miss dn_miss pulse_load
xl_dnb_miss dnb_miss pulse_load
xl_lock_miss lock_miss logic_load

.tran 4p 82n 0 20p

* MEASURES -3.0 NS, FIFTH CYCLE
.meas tran up_r_m3p0 when v(up_m3p0)={vdd/2} rise=1 td=49n
.meas tran up_f_m3p0 when v(up_m3p0)={vdd/2} fall=1 td=49n
.meas tran upb_f_m3p0 when v(upb_m3p0)={vdd/2} fall=1 td=49n
.meas tran upb_r_m3p0 when v(upb_m3p0)={vdd/2} rise=1 td=49n
.meas tran dn_r_m3p0 when v(dn_m3p0)={vdd/2} rise=1 td=49n
.meas tran dn_f_m3p0 when v(dn_m3p0)={vdd/2} fall=1 td=49n
.meas tran dnb_f_m3p0 when v(dnb_m3p0)={vdd/2} fall=1 td=49n
.meas tran dnb_r_m3p0 when v(dnb_m3p0)={vdd/2} rise=1 td=49n
.meas tran rst_r_m3p0 when v(x_m3p0.rst)={vdd/2} rise=1 td=49n
.meas tran rst_f_m3p0 when v(x_m3p0.rst)={vdd/2} fall=1 td=49n
.meas tran up_width_m3p0_ps param='(up_f_m3p0-up_r_m3p0)*1e12'
.meas tran dn_width_m3p0_ps param='(dn_f_m3p0-dn_r_m3p0)*1e12'
.meas tran reset_width_m3p0_ps param='(rst_f_m3p0-rst_r_m3p0)*1e12'
.meas tran up_skew_m3p0_ps param='max(abs(up_r_m3p0-upb_f_m3p0),abs(up_f_m3p0-upb_r_m3p0))*1e12'
.meas tran dn_skew_m3p0_ps param='max(abs(dn_r_m3p0-dnb_f_m3p0),abs(dn_f_m3p0-dnb_r_m3p0))*1e12'
.meas tran lk3_m3p0 find v(lock_m3p0) at=41.7n
.meas tran lk4_m3p0 find v(lock_m3p0) at=51.7n
.meas tran lk5_m3p0 find v(lock_m3p0) at=61.7n
.meas tran lk6_m3p0 find v(lock_m3p0) at=71.7n
.meas tran lk7_m3p0 find v(lock_m3p0) at=81.7n
.meas tran lock_cycles_m3p0 param='(lk3_m3p0 > vdd/2 ? 1 : 0) + (lk4_m3p0 > vdd/2 ? 1 : 0) + (lk5_m3p0 > vdd/2 ? 1 : 0) + (lk6_m3p0 > vdd/2 ? 1 : 0) + (lk7_m3p0 > vdd/2 ? 1 : 0)'

* MEASURES -0.5 NS, FIFTH CYCLE
.meas tran up_r_m0p5 when v(up_m0p5)={vdd/2} rise=1 td=49n
.meas tran up_f_m0p5 when v(up_m0p5)={vdd/2} fall=1 td=49n
.meas tran upb_f_m0p5 when v(upb_m0p5)={vdd/2} fall=1 td=49n
.meas tran upb_r_m0p5 when v(upb_m0p5)={vdd/2} rise=1 td=49n
.meas tran dn_r_m0p5 when v(dn_m0p5)={vdd/2} rise=1 td=49n
.meas tran dn_f_m0p5 when v(dn_m0p5)={vdd/2} fall=1 td=49n
.meas tran dnb_f_m0p5 when v(dnb_m0p5)={vdd/2} fall=1 td=49n
.meas tran dnb_r_m0p5 when v(dnb_m0p5)={vdd/2} rise=1 td=49n
.meas tran rst_r_m0p5 when v(x_m0p5.rst)={vdd/2} rise=1 td=49n
.meas tran rst_f_m0p5 when v(x_m0p5.rst)={vdd/2} fall=1 td=49n
.meas tran up_width_m0p5_ps param='(up_f_m0p5-up_r_m0p5)*1e12'
.meas tran dn_width_m0p5_ps param='(dn_f_m0p5-dn_r_m0p5)*1e12'
.meas tran reset_width_m0p5_ps param='(rst_f_m0p5-rst_r_m0p5)*1e12'
.meas tran up_skew_m0p5_ps param='max(abs(up_r_m0p5-upb_f_m0p5),abs(up_f_m0p5-upb_r_m0p5))*1e12'
.meas tran dn_skew_m0p5_ps param='max(abs(dn_r_m0p5-dnb_f_m0p5),abs(dn_f_m0p5-dnb_r_m0p5))*1e12'
.meas tran lk3_m0p5 find v(lock_m0p5) at=41.7n
.meas tran lk4_m0p5 find v(lock_m0p5) at=51.7n
.meas tran lk5_m0p5 find v(lock_m0p5) at=61.7n
.meas tran lk6_m0p5 find v(lock_m0p5) at=71.7n
.meas tran lk7_m0p5 find v(lock_m0p5) at=81.7n
.meas tran lock_cycles_m0p5 param='(lk3_m0p5 > vdd/2 ? 1 : 0) + (lk4_m0p5 > vdd/2 ? 1 : 0) + (lk5_m0p5 > vdd/2 ? 1 : 0) + (lk6_m0p5 > vdd/2 ? 1 : 0) + (lk7_m0p5 > vdd/2 ? 1 : 0)'

* MEASURES -0.1 NS, FIFTH CYCLE
.meas tran up_r_m0p1 when v(up_m0p1)={vdd/2} rise=1 td=49n
.meas tran up_f_m0p1 when v(up_m0p1)={vdd/2} fall=1 td=49n
.meas tran upb_f_m0p1 when v(upb_m0p1)={vdd/2} fall=1 td=49n
.meas tran upb_r_m0p1 when v(upb_m0p1)={vdd/2} rise=1 td=49n
.meas tran dn_r_m0p1 when v(dn_m0p1)={vdd/2} rise=1 td=49n
.meas tran dn_f_m0p1 when v(dn_m0p1)={vdd/2} fall=1 td=49n
.meas tran dnb_f_m0p1 when v(dnb_m0p1)={vdd/2} fall=1 td=49n
.meas tran dnb_r_m0p1 when v(dnb_m0p1)={vdd/2} rise=1 td=49n
.meas tran rst_r_m0p1 when v(x_m0p1.rst)={vdd/2} rise=1 td=49n
.meas tran rst_f_m0p1 when v(x_m0p1.rst)={vdd/2} fall=1 td=49n
.meas tran up_width_m0p1_ps param='(up_f_m0p1-up_r_m0p1)*1e12'
.meas tran dn_width_m0p1_ps param='(dn_f_m0p1-dn_r_m0p1)*1e12'
.meas tran reset_width_m0p1_ps param='(rst_f_m0p1-rst_r_m0p1)*1e12'
.meas tran up_skew_m0p1_ps param='max(abs(up_r_m0p1-upb_f_m0p1),abs(up_f_m0p1-upb_r_m0p1))*1e12'
.meas tran dn_skew_m0p1_ps param='max(abs(dn_r_m0p1-dnb_f_m0p1),abs(dn_f_m0p1-dnb_r_m0p1))*1e12'
.meas tran lk3_m0p1 find v(lock_m0p1) at=41.7n
.meas tran lk4_m0p1 find v(lock_m0p1) at=51.7n
.meas tran lk5_m0p1 find v(lock_m0p1) at=61.7n
.meas tran lk6_m0p1 find v(lock_m0p1) at=71.7n
.meas tran lk7_m0p1 find v(lock_m0p1) at=81.7n
.meas tran lock_cycles_m0p1 param='(lk3_m0p1 > vdd/2 ? 1 : 0) + (lk4_m0p1 > vdd/2 ? 1 : 0) + (lk5_m0p1 > vdd/2 ? 1 : 0) + (lk6_m0p1 > vdd/2 ? 1 : 0) + (lk7_m0p1 > vdd/2 ? 1 : 0)'

* MEASURES +0.0 NS, FIFTH CYCLE
.meas tran up_r_zero when v(up_zero)={vdd/2} rise=1 td=49n
.meas tran up_f_zero when v(up_zero)={vdd/2} fall=1 td=49n
.meas tran upb_f_zero when v(upb_zero)={vdd/2} fall=1 td=49n
.meas tran upb_r_zero when v(upb_zero)={vdd/2} rise=1 td=49n
.meas tran dn_r_zero when v(dn_zero)={vdd/2} rise=1 td=49n
.meas tran dn_f_zero when v(dn_zero)={vdd/2} fall=1 td=49n
.meas tran dnb_f_zero when v(dnb_zero)={vdd/2} fall=1 td=49n
.meas tran dnb_r_zero when v(dnb_zero)={vdd/2} rise=1 td=49n
.meas tran rst_r_zero when v(x_zero.rst)={vdd/2} rise=1 td=49n
.meas tran rst_f_zero when v(x_zero.rst)={vdd/2} fall=1 td=49n
.meas tran up_width_zero_ps param='(up_f_zero-up_r_zero)*1e12'
.meas tran dn_width_zero_ps param='(dn_f_zero-dn_r_zero)*1e12'
.meas tran reset_width_zero_ps param='(rst_f_zero-rst_r_zero)*1e12'
.meas tran up_skew_zero_ps param='max(abs(up_r_zero-upb_f_zero),abs(up_f_zero-upb_r_zero))*1e12'
.meas tran dn_skew_zero_ps param='max(abs(dn_r_zero-dnb_f_zero),abs(dn_f_zero-dnb_r_zero))*1e12'
.meas tran lk3_zero find v(lock_zero) at=41.7n
.meas tran lk4_zero find v(lock_zero) at=51.7n
.meas tran lk5_zero find v(lock_zero) at=61.7n
.meas tran lk6_zero find v(lock_zero) at=71.7n
.meas tran lk7_zero find v(lock_zero) at=81.7n
.meas tran lock_cycles_zero param='(lk3_zero > vdd/2 ? 1 : 0) + (lk4_zero > vdd/2 ? 1 : 0) + (lk5_zero > vdd/2 ? 1 : 0) + (lk6_zero > vdd/2 ? 1 : 0) + (lk7_zero > vdd/2 ? 1 : 0)'

* MEASURES +0.1 NS, FIFTH CYCLE
.meas tran up_r_p0p1 when v(up_p0p1)={vdd/2} rise=1 td=49n
.meas tran up_f_p0p1 when v(up_p0p1)={vdd/2} fall=1 td=49n
.meas tran upb_f_p0p1 when v(upb_p0p1)={vdd/2} fall=1 td=49n
.meas tran upb_r_p0p1 when v(upb_p0p1)={vdd/2} rise=1 td=49n
.meas tran dn_r_p0p1 when v(dn_p0p1)={vdd/2} rise=1 td=49n
.meas tran dn_f_p0p1 when v(dn_p0p1)={vdd/2} fall=1 td=49n
.meas tran dnb_f_p0p1 when v(dnb_p0p1)={vdd/2} fall=1 td=49n
.meas tran dnb_r_p0p1 when v(dnb_p0p1)={vdd/2} rise=1 td=49n
.meas tran rst_r_p0p1 when v(x_p0p1.rst)={vdd/2} rise=1 td=49n
.meas tran rst_f_p0p1 when v(x_p0p1.rst)={vdd/2} fall=1 td=49n
.meas tran up_width_p0p1_ps param='(up_f_p0p1-up_r_p0p1)*1e12'
.meas tran dn_width_p0p1_ps param='(dn_f_p0p1-dn_r_p0p1)*1e12'
.meas tran reset_width_p0p1_ps param='(rst_f_p0p1-rst_r_p0p1)*1e12'
.meas tran up_skew_p0p1_ps param='max(abs(up_r_p0p1-upb_f_p0p1),abs(up_f_p0p1-upb_r_p0p1))*1e12'
.meas tran dn_skew_p0p1_ps param='max(abs(dn_r_p0p1-dnb_f_p0p1),abs(dn_f_p0p1-dnb_r_p0p1))*1e12'
.meas tran lk3_p0p1 find v(lock_p0p1) at=41.7n
.meas tran lk4_p0p1 find v(lock_p0p1) at=51.7n
.meas tran lk5_p0p1 find v(lock_p0p1) at=61.7n
.meas tran lk6_p0p1 find v(lock_p0p1) at=71.7n
.meas tran lk7_p0p1 find v(lock_p0p1) at=81.7n
.meas tran lock_cycles_p0p1 param='(lk3_p0p1 > vdd/2 ? 1 : 0) + (lk4_p0p1 > vdd/2 ? 1 : 0) + (lk5_p0p1 > vdd/2 ? 1 : 0) + (lk6_p0p1 > vdd/2 ? 1 : 0) + (lk7_p0p1 > vdd/2 ? 1 : 0)'

* MEASURES +0.5 NS, FIFTH CYCLE
.meas tran up_r_p0p5 when v(up_p0p5)={vdd/2} rise=1 td=49n
.meas tran up_f_p0p5 when v(up_p0p5)={vdd/2} fall=1 td=49n
.meas tran upb_f_p0p5 when v(upb_p0p5)={vdd/2} fall=1 td=49n
.meas tran upb_r_p0p5 when v(upb_p0p5)={vdd/2} rise=1 td=49n
.meas tran dn_r_p0p5 when v(dn_p0p5)={vdd/2} rise=1 td=49n
.meas tran dn_f_p0p5 when v(dn_p0p5)={vdd/2} fall=1 td=49n
.meas tran dnb_f_p0p5 when v(dnb_p0p5)={vdd/2} fall=1 td=49n
.meas tran dnb_r_p0p5 when v(dnb_p0p5)={vdd/2} rise=1 td=49n
.meas tran rst_r_p0p5 when v(x_p0p5.rst)={vdd/2} rise=1 td=49n
.meas tran rst_f_p0p5 when v(x_p0p5.rst)={vdd/2} fall=1 td=49n
.meas tran up_width_p0p5_ps param='(up_f_p0p5-up_r_p0p5)*1e12'
.meas tran dn_width_p0p5_ps param='(dn_f_p0p5-dn_r_p0p5)*1e12'
.meas tran reset_width_p0p5_ps param='(rst_f_p0p5-rst_r_p0p5)*1e12'
.meas tran up_skew_p0p5_ps param='max(abs(up_r_p0p5-upb_f_p0p5),abs(up_f_p0p5-upb_r_p0p5))*1e12'
.meas tran dn_skew_p0p5_ps param='max(abs(dn_r_p0p5-dnb_f_p0p5),abs(dn_f_p0p5-dnb_r_p0p5))*1e12'
.meas tran lk3_p0p5 find v(lock_p0p5) at=41.7n
.meas tran lk4_p0p5 find v(lock_p0p5) at=51.7n
.meas tran lk5_p0p5 find v(lock_p0p5) at=61.7n
.meas tran lk6_p0p5 find v(lock_p0p5) at=71.7n
.meas tran lk7_p0p5 find v(lock_p0p5) at=81.7n
.meas tran lock_cycles_p0p5 param='(lk3_p0p5 > vdd/2 ? 1 : 0) + (lk4_p0p5 > vdd/2 ? 1 : 0) + (lk5_p0p5 > vdd/2 ? 1 : 0) + (lk6_p0p5 > vdd/2 ? 1 : 0) + (lk7_p0p5 > vdd/2 ? 1 : 0)'

* MEASURES +2.0 NS, FIFTH CYCLE
.meas tran up_r_p2p0 when v(up_p2p0)={vdd/2} rise=1 td=49n
.meas tran up_f_p2p0 when v(up_p2p0)={vdd/2} fall=1 td=49n
.meas tran upb_f_p2p0 when v(upb_p2p0)={vdd/2} fall=1 td=49n
.meas tran upb_r_p2p0 when v(upb_p2p0)={vdd/2} rise=1 td=49n
.meas tran dn_r_p2p0 when v(dn_p2p0)={vdd/2} rise=1 td=49n
.meas tran dn_f_p2p0 when v(dn_p2p0)={vdd/2} fall=1 td=49n
.meas tran dnb_f_p2p0 when v(dnb_p2p0)={vdd/2} fall=1 td=49n
.meas tran dnb_r_p2p0 when v(dnb_p2p0)={vdd/2} rise=1 td=49n
.meas tran rst_r_p2p0 when v(x_p2p0.rst)={vdd/2} rise=1 td=49n
.meas tran rst_f_p2p0 when v(x_p2p0.rst)={vdd/2} fall=1 td=49n
.meas tran up_width_p2p0_ps param='(up_f_p2p0-up_r_p2p0)*1e12'
.meas tran dn_width_p2p0_ps param='(dn_f_p2p0-dn_r_p2p0)*1e12'
.meas tran reset_width_p2p0_ps param='(rst_f_p2p0-rst_r_p2p0)*1e12'
.meas tran up_skew_p2p0_ps param='max(abs(up_r_p2p0-upb_f_p2p0),abs(up_f_p2p0-upb_r_p2p0))*1e12'
.meas tran dn_skew_p2p0_ps param='max(abs(dn_r_p2p0-dnb_f_p2p0),abs(dn_f_p2p0-dnb_r_p2p0))*1e12'
.meas tran lk3_p2p0 find v(lock_p2p0) at=41.7n
.meas tran lk4_p2p0 find v(lock_p2p0) at=51.7n
.meas tran lk5_p2p0 find v(lock_p2p0) at=61.7n
.meas tran lk6_p2p0 find v(lock_p2p0) at=71.7n
.meas tran lk7_p2p0 find v(lock_p2p0) at=81.7n
.meas tran lock_cycles_p2p0 param='(lk3_p2p0 > vdd/2 ? 1 : 0) + (lk4_p2p0 > vdd/2 ? 1 : 0) + (lk5_p2p0 > vdd/2 ? 1 : 0) + (lk6_p2p0 > vdd/2 ? 1 : 0) + (lk7_p2p0 > vdd/2 ? 1 : 0)'

* MISSING FB EDGE
* lock_ok must read low for the cycle without an fb edge and recover on the next one.
.meas tran lk3_miss find v(lock_miss) at=41.7n
.meas tran lk4_miss find v(lock_miss) at=51.7n
.meas tran lk5_miss find v(lock_miss) at=61.7n
.meas tran lk6_miss find v(lock_miss) at=71.7n
.meas tran lk7_miss find v(lock_miss) at=81.7n
.meas tran lock_cycles_miss param='(lk3_miss > vdd/2 ? 1 : 0) + (lk4_miss > vdd/2 ? 1 : 0) + (lk5_miss > vdd/2 ? 1 : 0) + (lk6_miss > vdd/2 ? 1 : 0) + (lk7_miss > vdd/2 ? 1 : 0)'
.meas tran lock_missing_edge param='lk5_miss > vdd/2 ? 1 : 0'

* ZERO ERROR
.meas tran reset_delay_ps param='(min(up_f_zero,dn_f_zero)-max(up_r_zero,dn_r_zero))*1e12'
.meas tran idd_zero avg i(vdd_zero) from=42n to=82n
.meas tran power_zero_uw param='-idd_zero*vdd*1e6'
.end
