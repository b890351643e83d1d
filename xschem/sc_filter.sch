v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -600 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -1000 -560 0 0 {name=p2 lab=vint}
C {devices/iopin.sym} -1000 -520 0 0 {name=p3 lab=vmid}
C {devices/ipin.sym} -1000 -480 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} -1000 -440 0 0 {name=p5 lab=phi1}
C {devices/ipin.sym} -1000 -400 0 0 {name=p6 lab=phi1b}
C {devices/ipin.sym} -1000 -360 0 0 {name=p7 lab=phi2}
C {devices/ipin.sym} -1000 -320 0 0 {name=p8 lab=phi2b}
C {devices/iopin.sym} -1000 -280 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -1000 -240 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -800 0 0 {name=C1 model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -830 0 0 {name=l1 lab=vint}
C {devices/lab_pin.sym} -600 -770 0 0 {name=l2 lab=vss}
T {Cint, 4 x 3.0 pF} -570 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -800 0 0 {name=C2 model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -830 0 0 {name=l3 lab=vint}
C {devices/lab_pin.sym} -400 -770 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -800 0 0 {name=C3 model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -830 0 0 {name=l5 lab=vint}
C {devices/lab_pin.sym} -200 -770 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -800 0 0 {name=C4 model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l7 lab=vint}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -800 0 0 {name=C5 model=cap_mim_m3_1 W=11.58 L=11.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -830 0 0 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l10 lab=vint}
T {Cp1 0.275 pF, bottom plate on vint} 230 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -800 0 0 {name=C6 model=cap_mim_m3_1 W=11.58 L=11.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -830 0 0 {name=l11 lab=cp2a}
C {devices/lab_pin.sym} 400 -770 0 0 {name=l12 lab=cp2b}
T {Cp2 0.275 pF, matches Cp1} 430 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -400 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -430 0 0 {name=l13 lab=vctrl}
C {devices/lab_pin.sym} -580 -370 0 0 {name=l14 lab=cp2a}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l15 lab=phi1}
C {devices/lab_pin.sym} -580 -400 0 0 {name=l16 lab=vss}
T {lvt n, swap settles within the 1 ns phi2} -550 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=M2 L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l17 lab=vctrl}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l18 lab=cp2a}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l19 lab=phi1b}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -400 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -430 0 0 {name=l21 lab=vint}
C {devices/lab_pin.sym} -180 -370 0 0 {name=l22 lab=cp2b}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l23 lab=phi1}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M4 L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l25 lab=vint}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l26 lab=cp2b}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l27 lab=phi1b}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l29 lab=vint}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l30 lab=cp2a}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l31 lab=phi2}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M6 L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l33 lab=vint}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l34 lab=cp2a}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l35 lab=phi2b}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M7 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l37 lab=vctrl}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l38 lab=cp2b}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l39 lab=phi2}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M8 L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l41 lab=vctrl}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l42 lab=cp2b}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l43 lab=phi2b}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=M9 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l45 lab=vint}
C {devices/lab_pin.sym} -580 30 0 0 {name=l46 lab=vmid}
C {devices/lab_pin.sym} -620 0 0 0 {name=l47 lab=hold}
C {devices/lab_pin.sym} -580 0 0 0 {name=l48 lab=vss}
T {about 300 ohm at vmid, charges Cint in the bias wait} -550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=M10 L=0.15 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 30 0 0 {name=l49 lab=vint}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l50 lab=vmid}
C {devices/lab_pin.sym} -420 0 0 0 {name=l51 lab=hold_b}
C {devices/lab_pin.sym} -380 0 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l53 lab=vctrl}
C {devices/lab_pin.sym} -180 30 0 0 {name=l54 lab=vmid}
C {devices/lab_pin.sym} -220 0 0 0 {name=l55 lab=hold}
C {devices/lab_pin.sym} -180 0 0 0 {name=l56 lab=vss}
T {small, vctrl follows vint through Cp} -150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l57 lab=vctrl}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l58 lab=vmid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l59 lab=hold_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l61 lab=hold_b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l63 lab=hold}
C {devices/lab_pin.sym} 220 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l65 lab=hold_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l67 lab=hold}
C {devices/lab_pin.sym} 420 0 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 400 0 0 {name=C7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 370 0 0 {name=l69 lab=vctrl}
C {devices/lab_pin.sym} -600 430 0 0 {name=l70 lab=vss}
T {wire load estimate} -570 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 400 0 0 {name=C8 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 370 0 0 {name=l71 lab=vint}
C {devices/lab_pin.sym} -400 430 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 400 0 0 {name=C9 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 370 0 0 {name=l73 lab=vmid}
C {devices/lab_pin.sym} -200 430 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C10 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l75 lab=cp2a}
C {devices/lab_pin.sym} 0 430 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C11 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l77 lab=cp2b}
C {devices/lab_pin.sym} 200 430 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C12 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l79 lab=hold}
C {devices/lab_pin.sym} 400 430 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C13 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l81 lab=hold_b}
C {devices/lab_pin.sym} 600 430 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C14 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l83 lab=phi1}
C {devices/lab_pin.sym} 800 430 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C15 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l85 lab=phi1b}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C16 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l87 lab=phi2}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C17 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l89 lab=phi2b}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l90 lab=vss}
