* Behavioural bias: ideal unit currents into the reference devices, ideal vmid
.subckt bias en ref vbp_cp vbn_cp vbn ibias vmid vdd vss
ipump vbp_cp vss 12u
xpref vbp_cp vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
inpump vdd vbn_cp 12u
xnref vbn_cp vbn_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivbn vdd vbn 10u
xvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iring ibias vss 10u
bmid vmidi vss v = 0.5*v(vdd,vss)
rmid vmidi vmid 100
.ends bias
