* Behavioural duty monitor, disabled: each phase sees the first filter resistor and its far end's capacitance
.subckt duty_mon vdd vss en ref clk0 clk90 clk180 clk270 high0 high90
r0 clk0 a0 50k
c0 a0 vss 4f
r90 clk90 a90 50k
c90 a90 vss 4f
r180 clk180 a180 50k
c180 a180 vss 4f
r270 clk270 a270 50k
c270 a270 vss 4f
.ends duty_mon
