r1_margin: nonoverlap feeding pfd, fb stepped between -0.5, 0 and +0.5 ns
.include header.spice
.include cells.spice

.option method=trap

* SOURCES
vdd vdd 0 {vdd}
ven ensrc 0 pwl(0 0 3n 0 3.08n {vdd})
ren ensrc en 1k
vref refsrc 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rref refsrc ref 200
* fb is placed 200 ps after ref so that the error is seen at ref_d
vfb fbsrc 0 pwl(0 0
+ 10.160n 0 10.240n {vdd} 15.160n {vdd} 15.240n 0
+ 20.160n 0 20.240n {vdd} 25.160n {vdd} 25.240n 0
+ 30.160n 0 30.240n {vdd} 35.160n {vdd} 35.240n 0
+ 40.660n 0 40.740n {vdd} 45.660n {vdd} 45.740n 0
+ 50.660n 0 50.740n {vdd} 55.660n {vdd} 55.740n 0
+ 60.660n 0 60.740n {vdd} 65.660n {vdd} 65.740n 0
+ 69.660n 0 69.740n {vdd} 74.660n {vdd} 74.740n 0
+ 79.660n 0 79.740n {vdd} 84.660n {vdd} 84.740n 0
+ 89.660n 0 89.740n {vdd} 94.660n {vdd} 94.740n 0
+ 100.160n 0 100.240n {vdd} 105.160n {vdd} 105.240n 0
+ 110.160n 0 110.240n {vdd} 115.160n {vdd} 115.240n 0
+ 120.160n 0 120.240n {vdd} 125.160n {vdd} 125.240n 0
+ )
rfb fbsrc fb 500

* PUMP REFERENCE
* one pump unit at 100 MHz into a diode like the bias cell's
iunit vdd vbn_cp 12u
xunit vbn_cp vbn_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_unit vbn_cp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* DEVICES UNDER TEST
xnoc ref phi1 phi1b phi2 phi2b ref_d vdd 0 nonoverlap
xpfd ref_d fb en up upb dn dnb lock_ok vbn_cp vdd 0 pfd

* LOADS
.subckt load node w=1
xc node 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
.ends
xl_phi1 phi1 load w=3.1
xl_phi1b phi1b load w=3.1
xl_phi2 phi2 load w=3.1
xl_phi2b phi2b load w=3.1
xl_up up load w=3.8
xl_upb upb load w=3.8
xl_dn dn load w=3.8
xl_dnb dnb load w=3.8
xl_lock lock_ok load w=2.2

.tran 5p 130n

* EDGES PER CYCLE
.meas tran up_r1 when v(up)={vdd/2} rise=1 td=18.5n
.meas tran dn_r1 when v(dn)={vdd/2} rise=1 td=18.5n
.meas tran up_f1 when v(up)={vdd/2} fall=1 td=18.5n
.meas tran dn_f1 when v(dn)={vdd/2} fall=1 td=18.5n
.meas tran up_r2 when v(up)={vdd/2} rise=1 td=28.5n
.meas tran dn_r2 when v(dn)={vdd/2} rise=1 td=28.5n
.meas tran up_f2 when v(up)={vdd/2} fall=1 td=28.5n
.meas tran dn_f2 when v(dn)={vdd/2} fall=1 td=28.5n
.meas tran up_r3 when v(up)={vdd/2} rise=1 td=38.5n
.meas tran dn_r3 when v(dn)={vdd/2} rise=1 td=38.5n
.meas tran up_f3 when v(up)={vdd/2} fall=1 td=38.5n
.meas tran dn_f3 when v(dn)={vdd/2} fall=1 td=38.5n
.meas tran up_r4 when v(up)={vdd/2} rise=1 td=48.5n
.meas tran dn_r4 when v(dn)={vdd/2} rise=1 td=48.5n
.meas tran up_f4 when v(up)={vdd/2} fall=1 td=48.5n
.meas tran dn_f4 when v(dn)={vdd/2} fall=1 td=48.5n
.meas tran up_r5 when v(up)={vdd/2} rise=1 td=58.5n
.meas tran dn_r5 when v(dn)={vdd/2} rise=1 td=58.5n
.meas tran up_f5 when v(up)={vdd/2} fall=1 td=58.5n
.meas tran dn_f5 when v(dn)={vdd/2} fall=1 td=58.5n
.meas tran up_r6 when v(up)={vdd/2} rise=1 td=68.5n
.meas tran dn_r6 when v(dn)={vdd/2} rise=1 td=68.5n
.meas tran up_f6 when v(up)={vdd/2} fall=1 td=68.5n
.meas tran dn_f6 when v(dn)={vdd/2} fall=1 td=68.5n
.meas tran up_r7 when v(up)={vdd/2} rise=1 td=78.5n
.meas tran dn_r7 when v(dn)={vdd/2} rise=1 td=78.5n
.meas tran up_f7 when v(up)={vdd/2} fall=1 td=78.5n
.meas tran dn_f7 when v(dn)={vdd/2} fall=1 td=78.5n
.meas tran up_r8 when v(up)={vdd/2} rise=1 td=88.5n
.meas tran dn_r8 when v(dn)={vdd/2} rise=1 td=88.5n
.meas tran up_f8 when v(up)={vdd/2} fall=1 td=88.5n
.meas tran dn_f8 when v(dn)={vdd/2} fall=1 td=88.5n
.meas tran up_r9 when v(up)={vdd/2} rise=1 td=98.5n
.meas tran dn_r9 when v(dn)={vdd/2} rise=1 td=98.5n
.meas tran up_f9 when v(up)={vdd/2} fall=1 td=98.5n
.meas tran dn_f9 when v(dn)={vdd/2} fall=1 td=98.5n
.meas tran up_r10 when v(up)={vdd/2} rise=1 td=108.5n
.meas tran dn_r10 when v(dn)={vdd/2} rise=1 td=108.5n
.meas tran up_f10 when v(up)={vdd/2} fall=1 td=108.5n
.meas tran dn_f10 when v(dn)={vdd/2} fall=1 td=108.5n
.meas tran up_r11 when v(up)={vdd/2} rise=1 td=118.5n
.meas tran dn_r11 when v(dn)={vdd/2} rise=1 td=118.5n
.meas tran up_f11 when v(up)={vdd/2} fall=1 td=118.5n
.meas tran dn_f11 when v(dn)={vdd/2} fall=1 td=118.5n
.meas tran phi2_r1 when v(phi2)={vdd/2} rise=1 td=25n
.meas tran phi1_r1 when v(phi1)={vdd/2} rise=1 td=25.2n
.meas tran margin1 param='min(up_r2,dn_r2)-phi1_r1'
.meas tran hold1 param='phi2_r1-max(up_f1,dn_f1)'
.meas tran phi2_r2 when v(phi2)={vdd/2} rise=1 td=35n
.meas tran phi1_r2 when v(phi1)={vdd/2} rise=1 td=35.2n
.meas tran margin2 param='min(up_r3,dn_r3)-phi1_r2'
.meas tran hold2 param='phi2_r2-max(up_f2,dn_f2)'
.meas tran phi2_r3 when v(phi2)={vdd/2} rise=1 td=45n
.meas tran phi1_r3 when v(phi1)={vdd/2} rise=1 td=45.2n
.meas tran margin3 param='min(up_r4,dn_r4)-phi1_r3'
.meas tran hold3 param='phi2_r3-max(up_f3,dn_f3)'
.meas tran phi2_r4 when v(phi2)={vdd/2} rise=1 td=55n
.meas tran phi1_r4 when v(phi1)={vdd/2} rise=1 td=55.2n
.meas tran margin4 param='min(up_r5,dn_r5)-phi1_r4'
.meas tran hold4 param='phi2_r4-max(up_f4,dn_f4)'
.meas tran phi2_r5 when v(phi2)={vdd/2} rise=1 td=65n
.meas tran phi1_r5 when v(phi1)={vdd/2} rise=1 td=65.2n
.meas tran margin5 param='min(up_r6,dn_r6)-phi1_r5'
.meas tran hold5 param='phi2_r5-max(up_f5,dn_f5)'
.meas tran phi2_r6 when v(phi2)={vdd/2} rise=1 td=75n
.meas tran phi1_r6 when v(phi1)={vdd/2} rise=1 td=75.2n
.meas tran margin6 param='min(up_r7,dn_r7)-phi1_r6'
.meas tran hold6 param='phi2_r6-max(up_f6,dn_f6)'
.meas tran phi2_r7 when v(phi2)={vdd/2} rise=1 td=85n
.meas tran phi1_r7 when v(phi1)={vdd/2} rise=1 td=85.2n
.meas tran margin7 param='min(up_r8,dn_r8)-phi1_r7'
.meas tran hold7 param='phi2_r7-max(up_f7,dn_f7)'
.meas tran phi2_r8 when v(phi2)={vdd/2} rise=1 td=95n
.meas tran phi1_r8 when v(phi1)={vdd/2} rise=1 td=95.2n
.meas tran margin8 param='min(up_r9,dn_r9)-phi1_r8'
.meas tran hold8 param='phi2_r8-max(up_f8,dn_f8)'
.meas tran phi2_r9 when v(phi2)={vdd/2} rise=1 td=105n
.meas tran phi1_r9 when v(phi1)={vdd/2} rise=1 td=105.2n
.meas tran margin9 param='min(up_r10,dn_r10)-phi1_r9'
.meas tran hold9 param='phi2_r9-max(up_f9,dn_f9)'
.meas tran phi2_r10 when v(phi2)={vdd/2} rise=1 td=115n
.meas tran phi1_r10 when v(phi1)={vdd/2} rise=1 td=115.2n
.meas tran margin10 param='min(up_r11,dn_r11)-phi1_r10'
.meas tran hold10 param='phi2_r10-max(up_f10,dn_f10)'

* LOCK_OK SAMPLED 2 NS AFTER REF AND BEFORE THE NEXT REF
.meas tran lock_early1 find v(lock_ok) at=22n
.meas tran lock_late1 find v(lock_ok) at=29.7n
.meas tran lock_ok_cycle1 param='lock_late1 > vdd/2 ? 1 : 0'
.meas tran lock_early2 find v(lock_ok) at=32n
.meas tran lock_late2 find v(lock_ok) at=39.7n
.meas tran lock_ok_cycle2 param='lock_late2 > vdd/2 ? 1 : 0'
.meas tran lock_early3 find v(lock_ok) at=42n
.meas tran lock_late3 find v(lock_ok) at=49.7n
.meas tran lock_ok_cycle3 param='lock_late3 > vdd/2 ? 1 : 0'
.meas tran lock_early4 find v(lock_ok) at=52n
.meas tran lock_late4 find v(lock_ok) at=59.7n
.meas tran lock_ok_cycle4 param='lock_late4 > vdd/2 ? 1 : 0'
.meas tran lock_early5 find v(lock_ok) at=62n
.meas tran lock_late5 find v(lock_ok) at=69.7n
.meas tran lock_ok_cycle5 param='lock_late5 > vdd/2 ? 1 : 0'
.meas tran lock_early6 find v(lock_ok) at=72n
.meas tran lock_late6 find v(lock_ok) at=79.7n
.meas tran lock_ok_cycle6 param='lock_late6 > vdd/2 ? 1 : 0'
.meas tran lock_early7 find v(lock_ok) at=82n
.meas tran lock_late7 find v(lock_ok) at=89.7n
.meas tran lock_ok_cycle7 param='lock_late7 > vdd/2 ? 1 : 0'
.meas tran lock_early8 find v(lock_ok) at=92n
.meas tran lock_late8 find v(lock_ok) at=99.7n
.meas tran lock_ok_cycle8 param='lock_late8 > vdd/2 ? 1 : 0'
.meas tran lock_early9 find v(lock_ok) at=102n
.meas tran lock_late9 find v(lock_ok) at=109.7n
.meas tran lock_ok_cycle9 param='lock_late9 > vdd/2 ? 1 : 0'
.meas tran lock_early10 find v(lock_ok) at=112n
.meas tran lock_late10 find v(lock_ok) at=119.7n
.meas tran lock_ok_cycle10 param='lock_late10 > vdd/2 ? 1 : 0'
.meas tran lock_early11 find v(lock_ok) at=122n
.meas tran lock_late11 find v(lock_ok) at=129.7n
.meas tran lock_ok_cycle11 param='lock_late11 > vdd/2 ? 1 : 0'
.meas tran lock_unsteady_cycles param='((lock_early1 > vdd/2) != (lock_late1 > vdd/2) ? 1 : 0) + ((lock_early2 > vdd/2) != (lock_late2 > vdd/2) ? 1 : 0) + ((lock_early3 > vdd/2) != (lock_late3 > vdd/2) ? 1 : 0) + ((lock_early4 > vdd/2) != (lock_late4 > vdd/2) ? 1 : 0) + ((lock_early5 > vdd/2) != (lock_late5 > vdd/2) ? 1 : 0) + ((lock_early6 > vdd/2) != (lock_late6 > vdd/2) ? 1 : 0) + ((lock_early7 > vdd/2) != (lock_late7 > vdd/2) ? 1 : 0) + ((lock_early8 > vdd/2) != (lock_late8 > vdd/2) ? 1 : 0) + ((lock_early9 > vdd/2) != (lock_late9 > vdd/2) ? 1 : 0) + ((lock_early10 > vdd/2) != (lock_late10 > vdd/2) ? 1 : 0) + ((lock_early11 > vdd/2) != (lock_late11 > vdd/2) ? 1 : 0)'

* RESULTS
.meas tran r1_margin_ps param='min(min(min(min(min(min(min(min(min(margin1,margin2),margin3),margin4),margin5),margin6),margin7),margin8),margin9),margin10)*1e12'
.meas tran r1_hold_ns param='min(min(min(min(min(min(min(min(min(hold1,hold2),hold3),hold4),hold5),hold6),hold7),hold8),hold9),hold10)*1e9'
.meas tran r1_hold_max_ns param='max(max(max(max(max(max(max(max(max(hold1,hold2),hold3),hold4),hold5),hold6),hold7),hold8),hold9),hold10)*1e9'
.end
