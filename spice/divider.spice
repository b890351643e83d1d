.subckt divider clk fb div16 rstb vdd vss
* FEEDBACK CHAIN
xstage1 clk half halfb rstb vdd vss tspc_div2
xstage2 half quarter quarterb rstb vdd vss tspc_div2
xstage3 quarter fb fbb rstb vdd vss tspc_div2

* COUNTER CLOCK
xstage4 fb div16 div16b rstb vdd vss tspc_div2
.ends divider
