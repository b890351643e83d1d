* Behavioural ring and divide-by-8: fb from the ring's phase on a fitted tuning curve
.subckt vco_divider vctrl fb vdd vss
+ f0=800e6 kvco=350e6 curve=0 v0=0.9 vlow=0.7 vhigh=1.1 tau=1.2e-9 cload=30e-15 sharp=35 spacing=0.032

* TUNING PATH
cinput vctrl vss {cload}
bcopy copy vss v = min(max(v(vctrl,vss), vlow), vhigh) - v0
rpole copy tuned 1k
cpole tuned vss {tau/1000}

* RING PHASE
* The node counts ring cycles, one volt each, from zero at the operating point.
bphase vss cycles i = time > 0 ? 1e-12*(f0 + kvco*v(tuned,vss) + curve*v(tuned,vss)*v(tuned,vss)) : -1e-2*v(cycles,vss)
cphase cycles vss 1e-12

* DIVIDER OUTPUT
* fb rises every 8 ring cycles from the fourth, so at f0 its first rising edge is centred on 4/f0.
bfb drive vss v = 0.5*v(vdd,vss)*(1 + tanh(sharp*sin(0.7853981634*(v(cycles,vss) - 4))))
rfb drive fb 100

* EDGE MARKS
* The time step passes over an fb edge that no other event is near. A switch limits the step as its control
* nears the threshold, so two dummy switches, whose sawtooth controls cross zero just before and just after
* each rising edge, make the steps land on it.
bmark1 mark1 vss v = 10*(8*((v(cycles,vss) - 4 + spacing)/8 + 0.5 - floor((v(cycles,vss) - 4 + spacing)/8 + 0.5)) - 4)
bmark2 mark2 vss v = 10*(8*((v(cycles,vss) - 4 - spacing)/8 + 0.5 - floor((v(cycles,vss) - 4 - spacing)/8 + 0.5)) - 4)
smark1 dummy1 vss mark1 vss edge_mark
smark2 dummy2 vss mark2 vss edge_mark
rdummy1 dummy1 vss 1k
rdummy2 dummy2 vss 1k
.model edge_mark sw(vt=0 vh=0.01 ron=1k roff=1meg)
.ends vco_divider
