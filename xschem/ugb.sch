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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=1 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {bias devices three times wider to lower the tail saturation voltage} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=1 W=96 nf=1 mult=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=tp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=vsw}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vsw}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vsw}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M6 L=0.5 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=sw}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vsw}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 lab=tp}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M9 L=0.5 W=8 nf=8 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=na}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 lab=tn}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M10 L=0.5 W=8 nf=8 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=out}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=tn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=M11 L=0.5 W=12 nf=6 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l41 lab=gn}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l43 lab=tp}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=M11B L=0.5 W=4 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l45 lab=pa}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 lab=inp}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l47 lab=tp}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l48 lab=vdd}
T {quarter of the inp side, folded through M29 to M32 into gp} 2060 180 0 0 0.2 0.2 {}
T {pair halves in fingers as drawn, 2 um pmos and 1 um nmos, since the finger width sets their balance} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M12 L=0.5 W=16 nf=8 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l49 lab=pb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=out}
C {devices/lab_pin.sym} 20 370 0 0 {name=l51 lab=tp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M13 L=0.35 W=0.42 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l53 lab=na}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 lab=na}
C {devices/lab_pin.sym} 420 370 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M14 L=0.35 W=0.42 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 lab=nb}
C {devices/lab_pin.sym} 820 370 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M15 L=0.35 W=0.42 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l61 lab=gn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=M16 L=0.35 W=0.42 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l65 lab=nx}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 lab=na}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=M17 L=0.35 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l69 lab=nx}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l70 lab=nx}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M18 L=0.35 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=gp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=nx}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M19 L=0.35 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l77 lab=pb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 lab=pb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M20 L=0.35 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l81 lab=gp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 lab=pb}
C {devices/lab_pin.sym} 820 630 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=M21 L=0.35 W=0.42 nf=1 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l85 lab=gp}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 lab=nb}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 lab=vdd}
T {3/4 of nb feeds gp} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=M22 L=0.35 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l89 lab=gn}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 lab=pb}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l92 lab=vss}
T {half of pb sinks from gn} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=M22B L=0.35 W=0.5 nf=1 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l93 lab=gn}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l94 lab=nxf}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l96 lab=vss}
T {3/4 of nx sinks from gn} 2060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l97 lab=nx}
C {devices/lab_pin.sym} 0 830 0 0 {name=l98 lab=nxf}
C {devices/lab_pin.sym} -20 800 0 0 {name=l99 lab=vss}
T {low-pass on the two-mirror share into gn, which rang the loop} 30 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CF1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l100 lab=nxf}
C {devices/lab_pin.sym} 400 830 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=M29 L=0.5 W=1.0 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l102 lab=pa}
C {devices/lab_pin.sym} 780 800 0 0 {name=l103 lab=pa}
C {devices/lab_pin.sym} 820 830 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=M30 L=0.5 W=1.0 nf=1 mult=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l106 lab=px}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l107 lab=pa}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l109 lab=vss}
T {2.75 times M29, so M32 gives 0.69 of the inp side; 2.5 left 9 mV at 0.6 V with the pair drawn as 2 um fingers} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=M31 L=0.5 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l110 lab=px}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l111 lab=px}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l113 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=M32 L=0.5 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l114 lab=gp}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l115 lab=px}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M23 L=0.6 W=1.7143 nf=1 mult=1 ad=0.4971 as=0.4971 pd=4.0086 ps=4.0086 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l118 lab=gp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l119 lab=gq}
C {devices/lab_pin.sym} 20 970 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l121 lab=vdd}
T {unit of M24, same W and L, so the ratio holds over corners} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=M24 L=0.6 W=1.7143 nf=1 mult=20 ad=0.4971 as=0.4971 pd=4.0086 ps=4.0086 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l122 lab=out}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l123 lab=gq}
C {devices/lab_pin.sym} 420 970 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=M25 L=0.35 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l127 lab=gp}
C {devices/lab_pin.sym} 820 970 0 0 {name=l128 lab=gq}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l129 lab=gq}
T {follower at 38 uA for the larger M24 gate} 860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M26 L=1 W=90.0 nf=1 mult=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l130 lab=gq}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l131 lab=pbias}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l133 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=M27 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l134 lab=gn}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l135 lab=gn}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l137 lab=vss}
T {unit of M28} 1660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=M28 L=0.2 W=1 nf=1 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l138 lab=out}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l139 lab=gn}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C1 model=cap_mim_m3_1 W=21.55 L=21.55 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l142 lab=out}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l143 lab=vss}
T {8.5 pF on vdump as nine units, since the kit draws a MIM at most 30 um on a side} 30 1180 0 0 0.2 0.2 {}
