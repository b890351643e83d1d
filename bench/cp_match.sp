cp_slice match: up and down currents of one unit slice over the control window, biased as in the core

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* PUMP REFERENCES
* vbp_cp comes from a copy of the vbn_cp diode, as the bias cell makes it, so that the copy's own error shows.
iref vdd vbn_cp 12u
xref_n vbn_cp vbn_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy vbp_cp vbn_cp vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xref_p vbp_cp vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONTROLS
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
ven en_src 0 {vdd}
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
ren en_src en 1k

* OUTPUTS
* The dump buffer holds vdump at vctrl, so a follower source stands in for it here.
vc vctrl_src 0 0.9
vout vctrl_src vctrl 0
edump vdump 0 vctrl 0 1

xdut up upb dn dnb en vctrl vdump vbp_cp vbn_cp vdd vss cp_slice

.csparam supply = {vdd}

.control
* UP TO VCTRL
alter vup dc = $&supply
alter vupb dc = 0
dc vc 0.6 1.2 0.02
set up_plot = $curplot

* DOWN TO VCTRL
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
dc vc 0.6 1.2 0.02
set down_plot = $curplot

* FIGURES
* Current out of the slice into vctrl is positive for up.
let iup = -{$up_plot}.vout#branch * 1e6
let idn = {$down_plot}.vout#branch * 1e6
let mismatch = 200 * (iup - idn) / (iup + idn)
let mismatch_pct = vecmax(abs(mismatch))
let iup_ua = iup[15]
let idn_ua = idn[15]
let mismatch_low_pct = mismatch[0]
let mismatch_mid_pct = mismatch[15]
let mismatch_high_pct = mismatch[30]
echo iup_ua = $&iup_ua
echo idn_ua = $&idn_ua
echo mismatch_low_pct = $&mismatch_low_pct
echo mismatch_mid_pct = $&mismatch_mid_pct
echo mismatch_high_pct = $&mismatch_high_pct
echo mismatch_pct = $&mismatch_pct
rusage time
.endc

.end
