ugb tracking: vdump against vctrl through 5 ns one-sided pulses at pump code 7
.include $ROOT/spice/charge_pump.spice
.option method=trap

* BIAS REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iref_p vbp_cp 0 12u
xref_p vbp_cp vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_n vdd vbn_cp 12u
xref_n vbn_cp vbn_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_b vdd vbn 10u
xref_b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CODE 7
ren0 vdd pump_en0 1k
ren1 vdd pump_en1 1k
ren2 vdd pump_en2 1k

* ONE-SIDED PULSES
* UP alone from 10 to 15 ns, DN alone from 25 to 30 ns.
vup up_src 0 pwl(0 0 10n 0 10.08n {vdd} 15n {vdd} 15.08n 0)
vupb upb_src 0 pwl(0 {vdd} 10n {vdd} 10.08n 0 15n 0 15.08n {vdd})
vdn dn_src 0 pwl(0 0 25n 0 25.08n {vdd} 30n {vdd} 30.08n 0)
vdnb dnb_src 0 pwl(0 {vdd} 25n {vdd} 25.08n 0 30n 0 30.08n {vdd})
rup up_src up 500
rupb upb_src upb 500
rdn dn_src dn 500
rdnb dnb_src dnb 500
xw_up up vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_upb upb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_dn dn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_dnb dnb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* PUMP ON A HELD VCTRL
* vctrl sits on a capacitor of the size of Cint, so the figure is the buffer's own error and not vctrl moving.
.subckt held_pump up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl vbp_cp vbn_cp vbn vdd vss
xpump up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl vbp_cp vbn_cp vbn vdd vss charge_pump
xhold vctrl vss sky130_fd_pr__cap_mim_m3_1 w=77.2 l=77.2
.ends

x600 up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl_600 vbp_cp vbn_cp vbn vdd vss held_pump
x900 up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl_900 vbp_cp vbn_cp vbn vdd vss held_pump
x1200 up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl_1200 vbp_cp vbn_cp vbn vdd vss held_pump
.ic v(vctrl_600)=0.6 v(vctrl_900)=0.9 v(vctrl_1200)=1.2

.control
tran 20p 35n

* WORST ERROR OVER EACH PULSE AND THE 5 NS AFTER IT
foreach level 600 900 1200
  let error_{$level} = abs(v(x{$level}.xpump.vdump) - v(vctrl_{$level}))
  meas tran up_{$level} max error_{$level} from = 10n to = 20n
  meas tran dn_{$level} max error_{$level} from = 25n to = 35n
  let vdump_error_{$level}_mv = 1000 * max(up_{$level}, dn_{$level})
  print vdump_error_{$level}_mv
end
let vdump_error_mv = max(vdump_error_600_mv, max(vdump_error_900_mv, vdump_error_1200_mv))
print vdump_error_mv

* VCTRL STEP OVER EACH PULSE
meas tran before_up find v(vctrl_900) at = 9.9n
meas tran after_up find v(vctrl_900) at = 19.9n
meas tran before_dn find v(vctrl_900) at = 24.9n
meas tran after_dn find v(vctrl_900) at = 34.9n
let vctrl_step_up_mv = 1000 * (after_up - before_up)
let vctrl_step_dn_mv = 1000 * (after_dn - before_dn)
print vctrl_step_up_mv vctrl_step_dn_mv
rusage time
.endc
.end
