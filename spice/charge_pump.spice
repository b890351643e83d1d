.subckt charge_pump up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl vbp_cp vbn_cp vbn vdd vss

* WEIGHT 1
xunit0 up upb dn dnb pump_en0 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice

* WEIGHT 2
xunit1 up upb dn dnb pump_en1 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice
xunit2 up upb dn dnb pump_en1 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice

* WEIGHT 4
xunit3 up upb dn dnb pump_en2 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice
xunit4 up upb dn dnb pump_en2 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice
xunit5 up upb dn dnb pump_en2 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice
xunit6 up upb dn dnb pump_en2 vctrl vdump vbp_cp vbn_cp vdd vss cp_slice

* DUMP BUFFER
xdump vctrl vdump vbn vdd vss ugb

.ends charge_pump
