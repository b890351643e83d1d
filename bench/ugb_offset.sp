ugb offset: vdump against vctrl over the control window, loaded by the dump branches of pump code 7
.include $ROOT/build/netlist/cp_slice.spice

* BIAS REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iref_p vbp_cp 0 12u
xref_p vbp_cp vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_n vdd vbn_cp 12u
xref_n vbn_cp vbn_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_b vdd vbn 10u
xref_b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CODE 7, UP AND DOWN OFF
* With both low every slice steers its source and its sink into vdump, so the buffer carries their difference.
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
ren0 vdd pump_en0 1k
ren1 vdd pump_en1 1k
ren2 vdd pump_en2 1k

* CONTROL VOLTAGE
vc vctrl_src 0 0.9
rc vctrl_src vctrl 1k

* SEVEN SLICES ON VDUMP
xunit0 up upb dn dnb pump_en0 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice
xunit1 up upb dn dnb pump_en1 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice
xunit2 up upb dn dnb pump_en1 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice
xunit3 up upb dn dnb pump_en2 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice
xunit4 up upb dn dnb pump_en2 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice
xunit5 up upb dn dnb pump_en2 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice
xunit6 up upb dn dnb pump_en2 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice

* BUFFER UNDER TEST
* vsense carries the slices' net current out of the buffer.
xdump vctrl vdump_out vbn vdd vss ugb
vsense vdump_out vdump 0

.control
dc vc 0.6 1.2 0.01
let offset = 1000 * (v(vdump) - v(vctrl))
let offset_600_mv = offset[0]
let offset_900_mv = offset[30]
let offset_1200_mv = offset[60]
let offset_mv = vecmax(abs(offset))
let load_ua = 1e6 * vecmax(abs(i(vsense)))
print offset_600_mv offset_900_mv offset_1200_mv load_ua
print offset_mv
rusage time
.endc
.end
