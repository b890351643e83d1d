* Behavioural switched-capacitor filter: ideal capacitors and switches
.subckt sc_filter vctrl vint vmid hold phi1 phi1b phi2 phi2b vdd vss
cint vint vss 12p
cp1 vctrl vint 0.275p
cp2 top bottom 0.275p
s1 top vctrl phi1 vss sw_on
s2 bottom vint phi1 vss sw_on
s3 top vint phi2 vss sw_on
s4 bottom vctrl phi2 vss sw_on
s5 vctrl vmid hold vss sw_on
s6 vint vmid hold vss sw_on
.model sw_on sw(vt=0.9 vh=0.05 ron=300 roff=1e12)
.ends sc_filter
