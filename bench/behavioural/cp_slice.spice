* Behavioural pump slice: one 12 uA unit steered into vctrl
.subckt cp_slice up upb dn dnb en vctrl vdump vbp vbn vdd vss
.param unit=12u
bsrc vctrl vss i = (v(en,vss) > 0.9 ? 1 : 0)*unit*((v(dn,vss) > 0.9 ? 1 : 0) - (v(up,vss) > 0.9 ? 1 : 0))
rdump vdump vss 1g
.ends cp_slice
