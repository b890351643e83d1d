v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {devices/opin.sym} -800 -340 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -800 -280 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -800 -220 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -800 -160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=pbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {copy of the 10 uA vbn reference} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {pmos reference, 10 uA} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=1 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=tp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {tail of both pairs, 40 uA} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=vsw}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {5 uA into the switch-level diode} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vsw}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vsw}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {switch level, 0.9 V at tt} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M6 L=0.5 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=sw}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vsw}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 lab=tp}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {hands the tail to the nmos pair as vctrl rises past the switch level} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=sw}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=sw}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l29 lab=tn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 lab=sw}
C {devices/lab_pin.sym} 420 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {nmos pair tail, a copy of the handed-over current} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M9 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=na}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 lab=tn}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {nmos pair covers the upper window} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M10 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=out}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=tn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=M11 L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l41 lab=gn}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l43 lab=tp}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 lab=vdd}
T {pmos pair covers the lower window} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=M12 L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 lab=out}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l47 lab=tp}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M13 L=0.35 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l49 lab=na}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=na}
C {devices/lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M14 L=0.35 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l53 lab=nb}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 420 370 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M15 L=0.35 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l57 lab=gn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 lab=nb}
C {devices/lab_pin.sym} 820 370 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 lab=vdd}
T {nmos pair into gn} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M16 L=0.35 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l61 lab=nx}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 lab=na}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 lab=vdd}
T {1.2 times its diode, since the two mirrors to gp lose a sixth at high vctrl} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=M17 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l65 lab=nx}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 lab=nx}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=M18 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l69 lab=gp}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l70 lab=nx}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l72 lab=vss}
T {nmos pair into gp} 2060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M19 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=pb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=pb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M20 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l77 lab=gp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 lab=pb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l80 lab=vss}
T {pmos pair into gp} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M21 L=1 W=13.6 nf=1 mult=1 ad=3.944 as=3.944 pd=27.78 ps=27.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l81 lab=gp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 lab=pbias}
C {devices/lab_pin.sym} 820 570 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 lab=vdd}
T {takes 17 of the 20 uA, so the output diodes run near 3 uA} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M22 L=1 W=3.4 nf=1 mult=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l85 lab=gn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 lab=vbn}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
T {takes 17 of the 20 uA} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=M23 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l89 lab=gp}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 lab=gq}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=M24 L=0.35 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l94 lab=gq}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l96 lab=vdd}
T {24:1 source, over 100 uA at every corner} 2060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M25 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=gp}
C {devices/lab_pin.sym} 20 770 0 0 {name=l99 lab=gq}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 lab=gq}
T {follower drives the M24 gate, so gp stays fast} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=M26 L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l101 lab=gq}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 lab=pbias}
C {devices/lab_pin.sym} 420 770 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 420 800 0 0 {name=l104 lab=vdd}
T {follower bias, 15 uA} 460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M27 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l105 lab=gn}
C {devices/lab_pin.sym} 780 800 0 0 {name=l106 lab=gn}
C {devices/lab_pin.sym} 820 830 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M28 L=0.2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l109 lab=out}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l110 lab=gn}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l112 lab=vss}
T {20:1 sink, over 100 uA at every corner} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C1 model=cap_mim_m3_1 W=65 L=65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l113 lab=out}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l114 lab=vss}
T {8.5 pF on vdump sets the dominant pole and carries the first nanosecond of a one-sided pulse} 30 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l115 lab=tp}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l116 lab=vss}
T {wire load estimate} 230 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l117 lab=tn}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l119 lab=sw}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=C5 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l121 lab=vsw}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=C6 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l123 lab=pbias}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C7 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l125 lab=gp}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=C8 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l127 lab=gn}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=C9 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l129 lab=na}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=C10 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l131 lab=nb}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=C11 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l133 lab=nx}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1200 0 0 {name=C12 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l135 lab=pb}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C13 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l137 lab=gq}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=C14 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l139 lab=inp}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C15 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l141 lab=vbn}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l142 lab=vss}
