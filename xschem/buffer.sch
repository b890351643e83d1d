v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -800 -360 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -800 -320 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -800 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -200 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l2 lab=a}
T {133 fF, about four times the load on node a, so a keeps 0.8 of the ring's swing} -370 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -400 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -430 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} -200 -370 0 0 {name=l4 lab=b}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l5 lab=vss}
T {about 190 kOhm, high-pass corner near 40 MHz} -170 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M2 L=0.15 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l8 lab=a}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l9 lab=vdd}
T {p/n of 2.8 puts the trip point near vdd/2} 50 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 and 14 um wide for matching, with threshold sigmas near 6 and 4 mV and a fast edge on b} 50 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l12 lab=a}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M4 L=0.15 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l16 lab=b}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l17 lab=vdd}
T {drives 50 fF plus a divider clock input} 450 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M3 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l20 lab=b}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 200 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 170 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} -400 230 0 0 {name=l23 lab=vss}
T {wire load estimate} -370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 200 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 170 0 0 {name=l24 lab=b}
C {devices/lab_pin.sym} -200 230 0 0 {name=l25 lab=vss}
T {wire load estimate} -170 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 0 230 0 0 {name=l27 lab=vss}
T {wire load estimate} 30 180 0 0 0.2 0.2 {}
