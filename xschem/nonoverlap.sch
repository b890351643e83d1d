v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=phi1}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=phi1b}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=phi2}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=phi2b}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ref_d}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=rb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {receiver} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=rb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=rbuf}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=rb}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=rbuf}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=rb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=rdx}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=rbuf}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {ref_d driver, about 200 ps from ref} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=rdx}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=rbuf}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=ref_d}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=rdx}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=ref_d}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=rdx}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M9 L=0.9 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=q1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=rbuf}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
T {weak long pmos sets the phi2 pulse, L 0.9 so that the drawn cell gives 0.65 ns at ff_cold} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=q1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=rbuf}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l41 lab=q2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 lab=q1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=vdd}
T {skewed fast fall} 1940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 lab=q2}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 lab=q1}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M13 L=0.9 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l49 lab=q3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 lab=q2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l52 lab=vdd}
T {same length as M9} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l53 lab=q3}
C {devices/lab_pin.sym} 180 200 0 0 {name=l54 lab=q2}
C {devices/lab_pin.sym} 220 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M15 L=0.15 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l57 lab=pulse_s}
C {devices/lab_pin.sym} 380 200 0 0 {name=l58 lab=q3}
C {devices/lab_pin.sym} 420 170 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l60 lab=vdd}
T {pulse after the falling edge} 340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M16 L=0.15 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l61 lab=pulse}
C {devices/lab_pin.sym} 580 200 0 0 {name=l62 lab=rbuf}
C {devices/lab_pin.sym} 620 170 0 0 {name=l63 lab=pulse_s}
C {devices/lab_pin.sym} 620 200 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M17 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l65 lab=pulse}
C {devices/lab_pin.sym} 780 200 0 0 {name=l66 lab=rbuf}
C {devices/lab_pin.sym} 820 230 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M18 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l69 lab=pulse}
C {devices/lab_pin.sym} 980 200 0 0 {name=l70 lab=q3}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M19 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l73 lab=pulseb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l74 lab=pulse}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M20 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l77 lab=pulseb}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l78 lab=pulse}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l81 lab=g1_s}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l82 lab=phi2}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l84 lab=vdd}
T {gap set by the loop of 4 stages} 1540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l85 lab=g1}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l86 lab=pulse}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l87 lab=g1_s}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l89 lab=g1}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l90 lab=pulse}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l93 lab=g1}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l94 lab=phi2}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l97 lab=g2_s}
C {devices/lab_pin.sym} -20 400 0 0 {name=l98 lab=phi1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l101 lab=g2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l102 lab=pulseb}
C {devices/lab_pin.sym} 220 370 0 0 {name=l103 lab=g2_s}
C {devices/lab_pin.sym} 220 400 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l105 lab=g2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l106 lab=pulseb}
C {devices/lab_pin.sym} 420 430 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l109 lab=g2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l110 lab=phi1}
C {devices/lab_pin.sym} 620 430 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l113 lab=h1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l114 lab=g1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l117 lab=h1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l118 lab=g1}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l121 lab=h2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l122 lab=g2}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l125 lab=h2}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l126 lab=g2}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M33 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l129 lab=t1}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l131 lab=h1}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l132 lab=vss}
T {matches the inverter of the complement path} 1540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M34 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l133 lab=t1}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l135 lab=h1}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M35 L=0.15 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l137 lab=m1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l138 lab=h1}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M36 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l141 lab=m1}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l142 lab=h1}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M37 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l145 lab=phi1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l146 lab=t1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l148 lab=vdd}
T {drives about 20 fF of switches} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M38 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l149 lab=phi1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l150 lab=t1}
C {devices/lab_pin.sym} 220 630 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M39 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l153 lab=phi1b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l154 lab=m1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M40 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l157 lab=phi1b}
C {devices/lab_pin.sym} 580 600 0 0 {name=l158 lab=m1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M41 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l161 lab=t2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 820 630 0 0 {name=l163 lab=h2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M42 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l165 lab=t2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l167 lab=h2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M43 L=0.15 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l169 lab=m2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l170 lab=h2}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M44 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l173 lab=m2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l174 lab=h2}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M45 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l177 lab=phi2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l178 lab=t2}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M46 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l181 lab=phi2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l182 lab=t2}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M47 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l185 lab=phi2b}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l186 lab=m2}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M48 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l189 lab=phi2b}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l190 lab=m2}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l192 lab=vss}
