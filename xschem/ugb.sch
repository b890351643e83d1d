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
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M1 L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l6 lab=tn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l9 lab=vss}
T {nmos tail, 3x the vbn reference} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 380 800 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 420 830 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l17 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M4 L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=tp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l21 lab=vdd}
T {pmos tail, 3x} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l22 lab=ndrain}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l23 lab=inp}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l24 lab=tn}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l28 lab=tn}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l29 lab=vss}
T {nmos pair covers the upper window} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M7 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l30 lab=ndrain}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l31 lab=ndrain}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l34 lab=out}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=ndrain}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l38 lab=pdrain}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l39 lab=inp}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l40 lab=tp}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l42 lab=out}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l44 lab=tp}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l45 lab=vdd}
T {pmos pair covers the lower window} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 800 0 0 {name=M11 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l46 lab=pdrain}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l47 lab=pdrain}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 800 0 0 {name=M12 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l50 lab=out}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l51 lab=pdrain}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 370 0 0 {name=l54 lab=out}
C {devices/lab_pin.sym} 2800 430 0 0 {name=l55 lab=vss}
T {holds vdump through single-sided pump pulses and sets the dominant pole} 2840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l56 lab=tn}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l58 lab=tp}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l60 lab=pb}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=C5 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l62 lab=ndrain}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1400 0 0 {name=C6 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l64 lab=pdrain}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1400 0 0 {name=C7 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l66 lab=inp}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=C8 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l69 lab=vss}
T {wire load estimate} 0 1300 0 0 0.2 0.2 {}
