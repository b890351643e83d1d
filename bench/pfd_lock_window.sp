pfd_lock_window: lock_ok against the phase error at ref_d on both sides of the window, at 100 and 75 MHz
.include header.spice
.include cells.spice
* vbn_cp_100 and vbn_cp_75, written by scripts/pfd_window.py from bench/pfd_lock_window_bias.sp
.include pfd_lock_window.inc

.option method=trap
.param fref=100e6
.param tref={1/fref}
.param tr=100p
.param t0=1n
.param start={t0 + 2*tref}
* the fb source leads or lags the reference source so that cycle 0 is aligned at the pins; set by a first run
.param lead=100p
.csparam half={vdd/2}

* FEEDBACK SCHEDULE
* Cycle 0 is aligned, cycles 1 to 7 lead ref_d by 2.6% down to 1.4% of Tref and cycles 8 to 14 lag it by 1.4%
* up to 2.6%, so that each side of the window is crossed once in steps of 0.2% of Tref.
.func error(k) {k < 1 ? 0 : k < 8 ? -0.028 + 0.002*k : 0.014 + 0.002*(k-8)}
.func edge(k) {start + lead + k*tref + error(k)*tref}

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
ven_src en_src 0 {vdd}
ren en_src en 500
vref ref_src 0 pulse(0 {vdd} {t0} {tr} {tr} {tref/2-tr} {tref})
rref ref_src ref 200
vfb fb_src 0 pwl(0 {vdd}
+ {edge(0)} {vdd} {edge(0)+tr} 0 {edge(0)+tref/2} 0 {edge(0)+tref/2+tr} {vdd}
+ {edge(1)} {vdd} {edge(1)+tr} 0 {edge(1)+tref/2} 0 {edge(1)+tref/2+tr} {vdd}
+ {edge(2)} {vdd} {edge(2)+tr} 0 {edge(2)+tref/2} 0 {edge(2)+tref/2+tr} {vdd}
+ {edge(3)} {vdd} {edge(3)+tr} 0 {edge(3)+tref/2} 0 {edge(3)+tref/2+tr} {vdd}
+ {edge(4)} {vdd} {edge(4)+tr} 0 {edge(4)+tref/2} 0 {edge(4)+tref/2+tr} {vdd}
+ {edge(5)} {vdd} {edge(5)+tr} 0 {edge(5)+tref/2} 0 {edge(5)+tref/2+tr} {vdd}
+ {edge(6)} {vdd} {edge(6)+tr} 0 {edge(6)+tref/2} 0 {edge(6)+tref/2+tr} {vdd}
+ {edge(7)} {vdd} {edge(7)+tr} 0 {edge(7)+tref/2} 0 {edge(7)+tref/2+tr} {vdd}
+ {edge(8)} {vdd} {edge(8)+tr} 0 {edge(8)+tref/2} 0 {edge(8)+tref/2+tr} {vdd}
+ {edge(9)} {vdd} {edge(9)+tr} 0 {edge(9)+tref/2} 0 {edge(9)+tref/2+tr} {vdd}
+ {edge(10)} {vdd} {edge(10)+tr} 0 {edge(10)+tref/2} 0 {edge(10)+tref/2+tr} {vdd}
+ {edge(11)} {vdd} {edge(11)+tr} 0 {edge(11)+tref/2} 0 {edge(11)+tref/2+tr} {vdd}
+ {edge(12)} {vdd} {edge(12)+tr} 0 {edge(12)+tref/2} 0 {edge(12)+tref/2+tr} {vdd}
+ {edge(13)} {vdd} {edge(13)+tr} 0 {edge(13)+tref/2} 0 {edge(13)+tref/2+tr} {vdd}
+ {edge(14)} {vdd} {edge(14)+tr} 0 {edge(14)+tref/2} 0 {edge(14)+tref/2+tr} {vdd}
+ )
rfb fb_src fb_drive 500

* The divider's last stage drives fb through its own output inverter.
xfb_p fb fb_drive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xfb_n fb fb_drive 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* PUMP REFERENCE
* The bias cell's settled vbn_cp at this corner and reference, through the diode node's own 1 pF.
vbn_cp vbn_cp_src 0 {vbn_cp_75 + (vbn_cp_100 - vbn_cp_75)*(fref - 75e6)/25e6}
rbn_cp vbn_cp_src vbn_cp 1k
xc_bn_cp vbn_cp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* DEVICES UNDER TEST
xnoc ref phi1 phi1b phi2 phi2b ref_d vdd 0 nonoverlap
xpfd ref_d fb en up upb dn dnb lock_ok vbn_cp vdd 0 pfd

* LOADS
* Filter switches on the phases, pump slice inputs on the pulses, the controller on lock_ok, core wires.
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
xw_ref_d ref_d load w=2
xw_fb fb load w=2
xw_fb_q fb load w=1.5
* the div16 stage's clock input, 3.5 um of gate and its own wire
xl_div16 fb load w=1.8

.control
set wr_singlescale
set wr_vecnames

* ALIGN CYCLE 0
alterparam fref=100e6
reset
tran 20p 26n 0 200p
meas tran ref_edge when v(ref_d)=$&half rise=3
meas tran fb_edge when v(fb)=$&half rise=1
let aligned = 100p - (fb_edge - ref_edge)
alterparam lead = $&aligned

* SWEEPS
foreach freq 100e6 75e6
  alterparam fref=$freq
  reset
  let period = 1/$freq
  let begin = 1n + 1.5*period
  let stop = 1n + 17*period
  tran 20p $&stop $&begin 200p
  let megahertz = $freq/1e6
  wrdata pfd_lock_window_$&megahertz v(ref_d) v(fb) v(lock_ok) v(vdd)
end
.endc
.end
