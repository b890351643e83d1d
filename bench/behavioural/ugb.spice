* Behavioural unity-gain buffer
.subckt ugb inp out vbn vdd vss
efollow outi vss inp vss 1
rout outi out 100
.ends ugb
