v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -600 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -800 -560 0 0 {name=p2 lab=q}
C {devices/opin.sym} -800 -520 0 0 {name=p3 lab=qb}
C {devices/ipin.sym} -800 -480 0 0 {name=p4 lab=rstb}
C {devices/iopin.sym} -800 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -800 -400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l1 lab=x1}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=qbi}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l6 lab=x1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l10 lab=x2}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 lab=qbi}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 lab=x2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 lab=rstb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
T {cuts the pull-down of x in reset} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l19 lab=rstb}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l20 lab=vdd}
T {holds x high in reset to keep y low on a release while clk is high} -250 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l25 lab=y}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l26 lab=y1}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l27 lab=x}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l29 lab=y1}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l33 lab=qbi}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l35 lab=y}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l37 lab=qbi}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l38 lab=z1}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l40 lab=vss}
T {three-stack, wider below the clock device} 850 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l41 lab=z1}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l42 lab=z2}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l43 lab=y}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l45 lab=z2}
C {devices/lab_pin.sym} 820 30 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l47 lab=rstb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l48 lab=vss}
T {opens the qbi pull-down in reset against the race with y} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l49 lab=qbi}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l51 lab=rstb}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l52 lab=vdd}
T {forces qb high in reset with the clock stopped} 1150 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M13 L=0.15 W=1.28 nf=1 mult=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l53 lab=qi}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l55 lab=qbi}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l56 lab=vdd}
T {first of three tapered inverters to q} 1450 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=M14 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l57 lab=qi}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l59 lab=qbi}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l61 lab=qb}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l63 lab=q}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 0 {name=l65 lab=qb}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l67 lab=q}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l81 lab=qn}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l83 lab=qi}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l84 lab=vdd}
T {taper from the small first inverter, so qbi stays light and the toggle rate is kept} 2150 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=M19 L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l85 lab=qn}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l87 lab=qi}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l91 lab=qn}
C {devices/lab_pin.sym} 2420 -600 0 0 {name=l92 lab=vdd}
T {sized as the ref_d driver, so fb reaches the pfd with the edge of ref_d} 2450 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l93 lab=q}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l95 lab=qn}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C7 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l97 lab=qi}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l98 lab=vss}
T {wire load estimate} 1230 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C8 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l99 lab=qn}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l100 lab=vss}
T {wire load estimate} 1430 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l69 lab=x}
C {devices/lab_pin.sym} 0 330 0 0 {name=l70 lab=vss}
T {wire load estimate} 30 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 0 {name=l71 lab=y}
C {devices/lab_pin.sym} 200 330 0 0 {name=l72 lab=vss}
T {wire load estimate} 230 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l73 lab=qbi}
C {devices/lab_pin.sym} 400 330 0 0 {name=l74 lab=vss}
T {wire load estimate} 430 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l75 lab=q}
C {devices/lab_pin.sym} 600 330 0 0 {name=l76 lab=vss}
T {wire load estimate} 630 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C5 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l77 lab=qb}
C {devices/lab_pin.sym} 800 330 0 0 {name=l78 lab=vss}
T {wire load estimate} 830 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C6 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l79 lab=clk}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l80 lab=vss}
T {wire load estimate} 1030 280 0 0 0.2 0.2 {}
