* Behavioural ring: amplitude-stabilised quadrature oscillator with band and tuning
.subckt ring vctrl band0 band1 band2 band3 p0 p90 p180 p270 ibias vdd vss
.param funit=47.8e6 tune=0.43 clamp=0.15
xload ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bcode code vss v = (v(band0,vss) > 0.9 ? 1 : 0) + 2*(v(band1,vss) > 0.9 ? 1 : 0) + 4*(v(band2,vss) > 0.9 ? 1 : 0) + 8*(v(band3,vss) > 0.9 ? 1 : 0)
bomega omega vss v = 6.283185307e-9*funit*(8 + v(code,vss))*(1 + min(tune*(v(vctrl,vss) - 0.9), clamp))
bx vss x i = 1e-12*1e9*(-v(omega,vss)*v(y,vss) + 0.2*(1 - v(x,vss)*v(x,vss) - v(y,vss)*v(y,vss))*v(x,vss))
by vss y i = 1e-12*1e9*(v(omega,vss)*v(x,vss) + 0.2*(1 - v(x,vss)*v(x,vss) - v(y,vss)*v(y,vss))*v(y,vss))
cx x vss 1p
cy y vss 1p
rx x vss 1e12
ry y vss 1e12
ikick vss x pulse(0 10m 0 10p 10p 100p 1)
bp0 p0 vss v = 0.5*v(vdd,vss)*(1 + tanh(10*v(x,vss)))
bp90 p90 vss v = 0.5*v(vdd,vss)*(1 + tanh(10*v(y,vss)))
bp180 p180 vss v = 0.5*v(vdd,vss)*(1 - tanh(10*v(x,vss)))
bp270 p270 vss v = 0.5*v(vdd,vss)*(1 - tanh(10*v(y,vss)))
.ends ring
