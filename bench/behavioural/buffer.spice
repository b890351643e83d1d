* Behavioural buffer: ideal AC coupling and a limiting stage
.subckt buffer in out vdd vss
ccouple in node 100f
rbias node mid 100k
bmid mid vss v = 0.5*v(vdd,vss)
bout outi vss v = 0.5*v(vdd,vss)*(1 + tanh(20*(v(node,vss) - 0.5*v(vdd,vss))))
rout outi out 200
.ends buffer
