v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -400 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -800 -340 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -800 -280 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -800 -220 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -800 -160 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -800 -100 0 0 {name=p6 lab=vctrl}
C {devices/iopin.sym} -800 -40 0 0 {name=p7 lab=vdump}
C {devices/ipin.sym} -800 20 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -800 80 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -800 140 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -800 200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l12 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l16 lab=enb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l22 lab=gp}
C {devices/lab_pin.sym} 420 0 0 0 {name=l23 lab=vss}
T {passes vbp, gate load only} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l24 lab=gp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 420 170 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l27 lab=vdd}
T {source off with en low} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 820 30 0 0 {name=l30 lab=gn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l32 lab=gn}
C {devices/lab_pin.sym} 780 200 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 820 230 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l35 lab=vss}
T {sink off with en low} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l36 lab=vcn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l37 lab=gp}
C {devices/lab_pin.sym} 20 570 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l39 lab=vdd}
T {quarter unit copy} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l41 lab=gp}
C {devices/lab_pin.sym} 20 770 0 0 {name=l42 lab=vcn}
C {devices/lab_pin.sym} 20 800 0 0 {name=l43 lab=vcn}
T {vcn is vbp_cp plus one lvt Vsg from this follower in its own well, which keeps the sink drain on the copy's drain over the corners} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M9 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l44 lab=vcp}
C {devices/lab_pin.sym} 380 800 0 0 {name=l45 lab=gn}
C {devices/lab_pin.sym} 420 830 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l47 lab=vss}
T {quarter unit copy} 460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M10 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l48 lab=vcp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l49 lab=vcp}
C {devices/lab_pin.sym} 420 570 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l51 lab=vdd}
T {sets the source drain near vdd - 0.4 V} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M11 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l52 lab=sp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l53 lab=gp}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l55 lab=vdd}
T {copy of the vbp_cp reference} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M12 L=0.5 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l56 lab=xp}
T {W = 24 keeps sp low enough for the source to stay flat at ss_hot} 1260 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l57 lab=vcp}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l58 lab=sp}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M13 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l60 lab=vctrl}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l61 lab=upb}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l62 lab=xp}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l64 lab=vctrl}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l65 lab=up}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l66 lab=xp}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l67 lab=vss}
T {transmission gates pass the whole window} 1660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=M15 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l68 lab=vdump}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l69 lab=up}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l70 lab=xp}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l72 lab=vdump}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l73 lab=upb}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l74 lab=xp}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l76 lab=vctrl}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l77 lab=dn}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l78 lab=xn}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=M18 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l80 lab=vctrl}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l81 lab=dnb}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l82 lab=xn}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 800 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l84 lab=vdump}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l85 lab=dnb}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l86 lab=xn}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 800 0 0 {name=M20 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l88 lab=vdump}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l89 lab=dn}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l90 lab=xn}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l91 lab=vdd}
T {cascodes wide enough to stay saturated at the ends of the window} 1260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=M21 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l92 lab=xn}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l93 lab=vcn}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l94 lab=sn}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M22 L=1 W=2.06 nf=1 mult=1 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l96 lab=sn}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l97 lab=gn}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l99 lab=vss}
T {copy of the vbn_cp reference, 3% wide for the up path's copy and source mirror, which lose that much at their low drain voltages} 1260 1180 0 0 0.2 0.2 {}
