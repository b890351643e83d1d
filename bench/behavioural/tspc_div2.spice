* Behavioural divide-by-2: toggle flip-flop with active-low reset
.subckt tspc_div2 clk q qb rstb vdd vss
abr [clk rstb] [dclk drstb] bridge_in
aone one_d pull_high
azero zero_d pull_low
arst drstb rst_d inv_fast
atog one_d dclk zero_d rst_d q_d qb_d tff_div
aout [q_d qb_d] [q qb] bridge_out
.model bridge_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model pull_high d_pullup
.model pull_low d_pulldown
.model inv_fast d_inverter(rise_delay=1p fall_delay=1p)
.model tff_div d_tff(clk_delay=80p set_delay=80p reset_delay=80p)
.ends tspc_div2
