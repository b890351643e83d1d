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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -400 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -430 0 0 {name=l13 lab=vctrl}
C {devices/lab_pin.sym} -580 -370 0 0 {name=l14 lab=cp2a}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l15 lab=phi1}
C {devices/lab_pin.sym} -580 -400 0 0 {name=l16 lab=vss}
T {lvt n, swap settles within the 1 ns phi2} -550 -420 0 0 0.2 0.2 {}
T {phi2 switches twice as wide as the phi1 switches, since at 8 and 12 um the exchange settled with a 0.35 ns time constant at ss_hot and left 7.5% at the end of phi2} 180 -470 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=M5 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l29 lab=vint}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l30 lab=cp2a}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l31 lab=phi2}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M6 L=0.15 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l33 lab=vint}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l34 lab=cp2a}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l35 lab=phi2b}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M7 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l37 lab=vctrl}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l38 lab=cp2b}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l39 lab=phi2}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M8 L=0.15 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l41 lab=vctrl}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l42 lab=cp2b}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l43 lab=phi2b}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=M9 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l45 lab=vint}
C {devices/lab_pin.sym} -580 30 0 0 {name=l46 lab=vmid}
C {devices/lab_pin.sym} -620 0 0 0 {name=l47 lab=hold}
C {devices/lab_pin.sym} -580 0 0 0 {name=l48 lab=vss}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -900 0 0 {name=C1 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -930 0 0 {name=l100 lab=vint}
C {devices/lab_pin.sym} -600 -870 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 -900 0 0 {name=C2 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -930 0 0 {name=l102 lab=vint}
C {devices/lab_pin.sym} -480 -870 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 -900 0 0 {name=C3 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -930 0 0 {name=l104 lab=vint}
C {devices/lab_pin.sym} -360 -870 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -900 0 0 {name=C4 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -930 0 0 {name=l106 lab=vint}
C {devices/lab_pin.sym} -240 -870 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -900 0 0 {name=C5 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 -930 0 0 {name=l108 lab=vint}
C {devices/lab_pin.sym} -120 -870 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -900 0 0 {name=C6 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l110 lab=vint}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -900 0 0 {name=C7 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -930 0 0 {name=l112 lab=vint}
C {devices/lab_pin.sym} 120 -870 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -900 0 0 {name=C8 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -930 0 0 {name=l114 lab=vint}
C {devices/lab_pin.sym} 240 -870 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -780 0 0 {name=C9 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -810 0 0 {name=l116 lab=vint}
C {devices/lab_pin.sym} -600 -750 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 -780 0 0 {name=C10 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -810 0 0 {name=l118 lab=vint}
C {devices/lab_pin.sym} -480 -750 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 -780 0 0 {name=C11 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -810 0 0 {name=l120 lab=vint}
C {devices/lab_pin.sym} -360 -750 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -780 0 0 {name=C12 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -810 0 0 {name=l122 lab=vint}
C {devices/lab_pin.sym} -240 -750 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -780 0 0 {name=C13 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 -810 0 0 {name=l124 lab=vint}
C {devices/lab_pin.sym} -120 -750 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -780 0 0 {name=C14 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -810 0 0 {name=l126 lab=vint}
C {devices/lab_pin.sym} 0 -750 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -780 0 0 {name=C15 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -810 0 0 {name=l128 lab=vint}
C {devices/lab_pin.sym} 120 -750 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -780 0 0 {name=C16 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -810 0 0 {name=l130 lab=vint}
C {devices/lab_pin.sym} 240 -750 0 0 {name=l131 lab=vss}
T {Cint, 16 units of 0.75 pF in a 4 x 4 array, as drawn} -600 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -800 0 0 {name=C17 model=cap_mim_m3_1 W=9.43 L=9.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -830 0 0 {name=l132 lab=vctrl}
C {devices/lab_pin.sym} 500 -770 0 0 {name=l133 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -800 0 0 {name=C18 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -830 0 0 {name=l134 lab=cp2a}
C {devices/lab_pin.sym} 700 -770 0 0 {name=l135 lab=cp2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -800 0 0 {name=C19 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -830 0 0 {name=l136 lab=cp2b}
C {devices/lab_pin.sym} 900 -770 0 0 {name=l137 lab=cp2a}
T {Cp1 0.185 pF, top plate on vctrl} 530 -870 0 0 0.2 0.2 {}
T {Cp2 0.302 pF in two halves with their plates exchanged, cp2a on top in C18 and cp2b in C19} 680 -700 0 0 0.2 0.2 {}
T {Cp2 exceeds Cp1 by Cv so that the exchange also cancels the charge on the rest of vctrl, with Cp1 + Cp2 at 0.487 pF, 12% under the first 0.554 pF to raise the proportional step by a tenth, since the pump charges 0.88 of its DC current per unit of phase error near lock} 680 -675 0 0 0.2 0.2 {}
T {Cv at tt, AC at 10 MHz with the pump idle and all seven slices enabled: slices 21 fF, dump buffer input 27, 32, 22 fF, ring V-to-I input on band 9 38, 24, 20 fF, at vctrl 0.6, 0.9, 1.2 V} 680 -650 0 0 0.2 0.2 {}
T {the filter's own switches and wiring add 57 fF on vctrl (extracted), and the 22 fF of extracted wiring between cp2a and cp2b counts with Cp2} 680 -625 0 0 0.2 0.2 {}
T {Cp2 - Cp1 = 117 fF against 77 + 57 - 22 = 112 fF, trimmed on sc_reset.sp, which leaves +0.4% at 0.9 V at tt} 680 -600 0 0 0.2 0.2 {}
