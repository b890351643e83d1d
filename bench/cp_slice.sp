charge pump dc: up and down currents, mismatch and leakage at code 5 over the control window
.include header.spice
.include cells.spice

* BIAS REFERENCES
* Pump a has two independent references. Pump b gets vbp_cp from a copy of the vbn_cp diode, as the bias
* cell makes it, so that the copy's own error shows in its mismatch.
vdd vdd 0 {vdd}
vss vss 0 0
iref_p vbp_a 0 12u
xref_p vbp_a vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_n vdd vbn_cp 12u
xref_n vbn_cp vbn_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_p vbp_b vbn_cp vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xref_pb vbp_b vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* PUMPS UNDER TEST
vc vctrl 0 0.9
va vctrl vctrl_a 0
vb vctrl vctrl_b 0
xa up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl_a vbp_a vbn_cp vbn vdd vss charge_pump
xb up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl_b vbp_b vbn_cp vbn vdd vss charge_pump
.csparam supply = {vdd}

.control
* The pump sources current into vctrl, so the current through va and vb is counted positive.
* UP ONLY
alter vup dc = $&supply
alter vupb dc = 0
dc vc 0.5 1.3 0.1
set up_plot = $curplot

* DOWN ONLY
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
dc vc 0.5 1.3 0.1
set down_plot = $curplot

* BOTH ON, AS IN LOCK
alter vup dc = $&supply
alter vupb dc = 0
dc vc 0.5 1.3 0.1
set both_plot = $curplot

* DISABLED, UP OR DOWN ASSERTED
alter ven0 dc = 0
alter ven2 dc = 0
alter vdn dc = 0
alter vdnb dc = $&supply
dc vc 0.5 1.3 0.1
set off_up_plot = $curplot
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
dc vc 0.5 1.3 0.1
set off_down_plot = $curplot

* FIGURES
* Points 1 to 7 are 0.6 to 1.2 V, the window of the architecture; points 0 and 8 reach 0.5 and 1.3 V.
foreach pump a b
  let iup_{$pump} = -{$up_plot}.v{$pump}#branch * 1e6
  let idn_{$pump} = {$down_plot}.v{$pump}#branch * 1e6
  let mismatch_{$pump} = 200 * (iup_{$pump} - idn_{$pump}) / (iup_{$pump} + idn_{$pump})
  let inner_{$pump} = mismatch_{$pump}[1,7]
  let mismatch_{$pump}_max_pct = vecmax(abs(inner_{$pump}))
  let mismatch_{$pump}_wide_pct = vecmax(abs(mismatch_{$pump}))
  let iup_{$pump}_900 = iup_{$pump}[4]
  let idn_{$pump}_900 = idn_{$pump}[4]
  let mismatch_{$pump}_600_pct = mismatch_{$pump}[1]
  let mismatch_{$pump}_900_pct = mismatch_{$pump}[4]
  let mismatch_{$pump}_1200_pct = mismatch_{$pump}[7]
  let leak = 1e9 * max(abs({$off_up_plot}.v{$pump}#branch), abs({$off_down_plot}.v{$pump}#branch))
  let leak_{$pump}_na = vecmax(leak)
  print iup_{$pump}_900 idn_{$pump}_900
  print mismatch_{$pump}_600_pct mismatch_{$pump}_900_pct mismatch_{$pump}_1200_pct
  print mismatch_{$pump}_max_pct mismatch_{$pump}_wide_pct leak_{$pump}_na
end
.endc
.end
