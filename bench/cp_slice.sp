charge pump dc: up and down currents, mismatch and leakage at code 5
.include header.spice
.include cells.spice

* BIAS REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iref_p vbp_cp 0 12u
xref_p vbp_cp vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_n vdd vbn_cp 12u
xref_n vbn_cp vbn_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_b vdd vbn 10u
xref_b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
ven0 en0_src 0 {vdd}
ven1 en1_src 0 0
ven2 en2_src 0 {vdd}
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
ren0 en0_src pump_en0 1k
ren1 en1_src pump_en1 1k
ren2 en2_src pump_en2 1k

* PUMP UNDER TEST
vc vctrl 0 0.9
x1 up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl vbp_cp vbn_cp vbn vdd vss charge_pump
.csparam supply = {vdd}

.control
* The pump sources current into vctrl, so the current through vc is counted positive.
* UP ONLY
alter vup dc = $&supply
alter vupb dc = 0
dc vc 0.6 1.2 0.3
set up_plot = $curplot

* DOWN ONLY
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
dc vc 0.6 1.2 0.3
set down_plot = $curplot

* BOTH ON, AS IN LOCK
alter vup dc = $&supply
alter vupb dc = 0
dc vc 0.6 1.2 0.3
set both_plot = $curplot

* DISABLED, UP OR DOWN ASSERTED
alter ven0 dc = 0
alter ven2 dc = 0
alter vdn dc = 0
alter vdnb dc = $&supply
dc vc 0.6 1.2 0.3
set off_up_plot = $curplot
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
dc vc 0.6 1.2 0.3
set off_down_plot = $curplot

let iup = {$up_plot}.vc#branch * 1e6
let idn = -{$down_plot}.vc#branch * 1e6
let inet = {$both_plot}.vc#branch * 1e6
let mismatch = 200 * (iup - idn) / (iup + idn)
let leak = 1e9 * max(abs({$off_up_plot}.vc#branch), abs({$off_down_plot}.vc#branch))
let iup_600 = iup[0]
let iup_900 = iup[1]
let iup_1200 = iup[2]
let idn_600 = idn[0]
let idn_900 = idn[1]
let idn_1200 = idn[2]
let mismatch_600_pct = mismatch[0]
let mismatch_900_pct = mismatch[1]
let mismatch_1200_pct = mismatch[2]
let inet_600 = inet[0]
let inet_900 = inet[1]
let inet_1200 = inet[2]
let leak_na = vecmax(leak)
print iup_600 iup_900 iup_1200
print idn_600 idn_900 idn_1200
print mismatch_600_pct mismatch_900_pct mismatch_1200_pct
print inet_600 inet_900 inet_1200
print leak_na
.endc
.end
