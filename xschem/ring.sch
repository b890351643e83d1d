v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -600 60 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} -600 120 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} -600 180 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -600 240 0 0 {name=p5 lab=band3}
C {devices/opin.sym} -600 300 0 0 {name=p6 lab=p0}
C {devices/opin.sym} -600 360 0 0 {name=p7 lab=p90}
C {devices/opin.sym} -600 420 0 0 {name=p8 lab=p180}
C {devices/opin.sym} -600 480 0 0 {name=p9 lab=p270}
C {devices/iopin.sym} -600 540 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} -600 600 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -600 660 0 0 {name=p12 lab=vss}
T {BIAS MIRRORS} 0 -150 0 0 0.4 0.4 {}
T {V-TO-I} 0 60 0 0 0.4 0.4 {}
T {BAND DAC} 0 220 0 0 0.4 0.4 {}
T {BAND BITS} 0 500 0 0 0.4 0.4 {}
T {CORE} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {terminates the 10 uA from the bias cell} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPN L=2 W=24.6 nf=8 mult=1 ad=7.134 as=7.134 pd=53.84 ps=53.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=pq}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {twice MPQ} 240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNB L=1 W=40 nf=10 mult=1 ad=11.6 as=11.6 pd=85.8 ps=85.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {100 uA, and no filter, since the tails' Cgd would drag a filtered gate along with s1} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNT1 L=1 W=20 nf=4 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=s1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNT2 L=1 W=20 nf=4 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=s2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNF L=4 W=32 nf=16 mult=1 ad=9.28 as=9.28 pd=73.28 ps=73.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vref_p}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=nfix_f}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {160 uA fixed share, L = 4 um and 0.45 V overdrive to keep its flicker and thermal noise low} 1040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MI1 L=0.5 W=16 nf=2 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=vref_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=vctrl}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=s1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {source follower keeps the vctrl load near 26 fF} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MI2 L=0.5 W=16 nf=2 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l30 lab=vr}
C {devices/lab_pin.sym} 220 230 0 0 {name=l31 lab=s2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RDEG W=0.35 L=2.78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l33 lab=s1}
C {devices/lab_pin.sym} 400 230 0 0 {name=l34 lab=s2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l35 lab=vss}
T {sets Kvco, the tail current sets the clamp} 440 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RTOP W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 600 230 0 0 {name=l37 lab=vr}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RBOT W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l39 lab=vr}
C {devices/lab_pin.sym} 800 230 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=l41 lab=vss}
T {vr tracks vdd/2, so the tuning is centred on vmid} 840 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CVR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l42 lab=vr}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l43 lab=vss}
T {filters divider noise} 1040 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPD L=1 W=50 nf=5 mult=1 ad=14.5 as=14.5 pd=104.06 ps=104.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l44 lab=vref_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l45 lab=vref_p}
C {devices/lab_pin.sym} 20 370 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l47 lab=vdd}
T {vref_p pole at 132 MHz at tt and 118 MHz at ss_hot} 40 300 0 0 0.2 0.2 {}
T {DAC reference at 4x current, a unit carries 1/5 of it} 40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MUoff L=1 W=80 nf=8 mult=1 ad=23.2 as=23.2 pd=164.6 ps=164.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l48 lab=doff}
C {devices/lab_pin.sym} 180 400 0 0 {name=l49 lab=vref_p}
C {devices/lab_pin.sym} 220 370 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 0 {name=l51 lab=vdd}
T {offset of 8 units, switch always on} 240 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MSoff L=0.15 W=16 nf=8 mult=1 ad=4.64 as=4.64 pd=36.64 ps=36.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l52 lab=vtop}
C {devices/lab_pin.sym} 380 400 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 420 370 0 0 {name=l54 lab=doff}
C {devices/lab_pin.sym} 420 400 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MUb0 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l56 lab=db0}
C {devices/lab_pin.sym} 580 400 0 0 {name=l57 lab=vref_p}
C {devices/lab_pin.sym} 620 370 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MSb0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l60 lab=vtop}
C {devices/lab_pin.sym} 780 400 0 0 {name=l61 lab=band0b}
C {devices/lab_pin.sym} 820 370 0 0 {name=l62 lab=db0}
C {devices/lab_pin.sym} 820 400 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MUb1 L=1 W=20 nf=2 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l64 lab=db1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l65 lab=vref_p}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MSb1 L=0.15 W=4 nf=2 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l68 lab=vtop}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l69 lab=band1b}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l70 lab=db1}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=MUb2 L=1 W=40 nf=4 mult=1 ad=11.6 as=11.6 pd=82.32 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l72 lab=db2}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l73 lab=vref_p}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MSb2 L=0.15 W=8 nf=4 mult=1 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l76 lab=vtop}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l77 lab=band2b}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l78 lab=db2}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=MUb3 L=1 W=80 nf=8 mult=1 ad=23.2 as=23.2 pd=164.6 ps=164.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l80 lab=db3}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l81 lab=vref_p}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MSb3 L=0.15 W=16 nf=8 mult=1 ad=4.64 as=4.64 pd=36.64 ps=36.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l84 lab=vtop}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l85 lab=band3b}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l86 lab=db3}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MBN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l88 lab=band0b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l89 lab=band0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MBP0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l92 lab=band0b}
C {devices/lab_pin.sym} 180 600 0 0 {name=l93 lab=band0}
C {devices/lab_pin.sym} 220 570 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l96 lab=band1b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l97 lab=band1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l100 lab=band1b}
C {devices/lab_pin.sym} 580 600 0 0 {name=l101 lab=band1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l104 lab=band2b}
C {devices/lab_pin.sym} 780 600 0 0 {name=l105 lab=band2}
C {devices/lab_pin.sym} 820 630 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l108 lab=band2b}
C {devices/lab_pin.sym} 980 600 0 0 {name=l109 lab=band2}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MBN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l112 lab=band3b}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l113 lab=band3}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MBP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l116 lab=band3b}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l117 lab=band3}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MN1A L=0.5 W=16 nf=4 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l120 lab=p0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l121 lab=p90}
C {devices/lab_pin.sym} 20 830 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l123 lab=vss}
T {lvt at 16/0.5 for area: its threshold mismatch set most of the quadrature error at 10/0.3} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MP1A L=0.35 W=20 nf=4 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 0 {name=l124 lab=p0}
C {devices/lab_pin.sym} 180 800 0 0 {name=l125 lab=p90}
C {devices/lab_pin.sym} 220 770 0 0 {name=l126 lab=vtop}
C {devices/lab_pin.sym} 220 800 0 0 {name=l127 lab=vtop}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MN1B L=0.5 W=16 nf=4 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l128 lab=p180}
C {devices/lab_pin.sym} 380 800 0 0 {name=l129 lab=p270}
C {devices/lab_pin.sym} 420 830 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MP1B L=0.35 W=20 nf=4 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 0 {name=l132 lab=p180}
C {devices/lab_pin.sym} 580 800 0 0 {name=l133 lab=p270}
C {devices/lab_pin.sym} 620 770 0 0 {name=l134 lab=vtop}
C {devices/lab_pin.sym} 620 800 0 0 {name=l135 lab=vtop}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MN2A L=0.5 W=16 nf=4 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l136 lab=p270}
C {devices/lab_pin.sym} 780 800 0 0 {name=l137 lab=p0}
C {devices/lab_pin.sym} 820 830 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MP2A L=0.35 W=20 nf=4 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l140 lab=p270}
C {devices/lab_pin.sym} 980 800 0 0 {name=l141 lab=p0}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l142 lab=vtop}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l143 lab=vtop}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MN2B L=0.5 W=16 nf=4 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l144 lab=p90}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l145 lab=p180}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=MP2B L=0.35 W=20 nf=4 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l148 lab=p90}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l149 lab=p180}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l150 lab=vtop}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l151 lab=vtop}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MN1C L=0.3 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l152 lab=p180}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l153 lab=p0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l155 lab=vss}
T {latch nfet stronger than the main pfet, so the common-mode latched state cannot hold} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MP1C L=0.35 W=6 nf=2 mult=1 ad=1.74 as=1.74 pd=13.16 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l156 lab=p180}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l157 lab=p0}
C {devices/lab_pin.sym} 220 970 0 0 {name=l158 lab=vtop}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l159 lab=vtop}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=MN1D L=0.3 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l160 lab=p0}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l161 lab=p180}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MP1D L=0.35 W=6 nf=2 mult=1 ad=1.74 as=1.74 pd=13.16 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l164 lab=p0}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l165 lab=p180}
C {devices/lab_pin.sym} 620 970 0 0 {name=l166 lab=vtop}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l167 lab=vtop}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MN2C L=0.3 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l168 lab=p270}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l169 lab=p90}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=MP2C L=0.35 W=6 nf=2 mult=1 ad=1.74 as=1.74 pd=13.16 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l172 lab=p270}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l173 lab=p90}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l174 lab=vtop}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l175 lab=vtop}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MN2D L=0.3 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l176 lab=p90}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l177 lab=p270}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=MP2D L=0.35 W=6 nf=2 mult=1 ad=1.74 as=1.74 pd=13.16 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l180 lab=p90}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l181 lab=p270}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l182 lab=vtop}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l183 lab=vtop}
T {FIXED SHARE DIODE} 1200 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPN2 L=1 W=24 nf=6 mult=1 ad=6.96 as=6.96 pd=51.48 ps=51.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l234 lab=nfix}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l235 lab=ibias}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l236 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l237 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNB2 L=4 W=12 nf=6 mult=1 ad=3.48 as=3.48 pd=27.48 ps=27.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l238 lab=nfix}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l239 lab=nfix}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l240 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l241 lab=vss}
T {same length and current density as MNF, 60 uA charges the filter within about 50 ns} 1440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MQ L=4 W=10 nf=5 mult=1 ad=2.9 as=2.9 pd=22.9 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l242 lab=pq}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l243 lab=nfix_f}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l244 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l245 lab=vss}
T {50 uA copy of the filtered fixed share for the tails} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MPQ L=2 W=12 nf=4 mult=1 ad=3.48 as=3.48 pd=26.32 ps=26.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l246 lab=pq}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l247 lab=pq}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l249 lab=vdd}
T {BIAS FILTER} 0 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -300 0 0 {name=RF W=0.35 L=580.58 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l250 lab=nfix}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l251 lab=nfix_f}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l252 lab=vss}
T {4 MOhm with 1.6 pF, corner near 25 kHz} 40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=CF model=cap_mim_m3_1 W=28.3 L=28.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l253 lab=nfix_f}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l255 lab=nfix}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l256 lab=start}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l257 lab=nfix_f}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l258 lab=vss}
T {pass gate shorts the filter until the timer runs out} 440 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MSP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l259 lab=nfix_f}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l260 lab=startb}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l261 lab=nfix}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l262 lab=vdd}
T {START-UP TIMER} 0 -750 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MPT L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l263 lab=tmr}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l264 lab=ibias}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l266 lab=vdd}
T {about 0.6 uA into 0.29 pF, ends the bypass 310 to 460 ns after the bias appears} 40 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -600 0 0 {name=CT model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l267 lab=tmr}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=MDN L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l269 lab=nobias}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l270 lab=nfix}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l272 lab=vss}
T {nobias is high while the bias is off} 440 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MDP L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l273 lab=nobias}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l276 lab=vdd}
T {weak pull-up, below 0.5 uA} 640 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=MR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l277 lab=tmr}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l278 lab=nobias}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l280 lab=vss}
T {clears the timer while the bias is off} 840 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l281 lab=start}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l282 lab=tmr}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l284 lab=vdd}
T {long devices limit the crossover current on the slow ramp} 1040 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l285 lab=start}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l286 lab=tmr}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l289 lab=startb}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l290 lab=start}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -600 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l293 lab=startb}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l294 lab=start}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l296 lab=vss}
