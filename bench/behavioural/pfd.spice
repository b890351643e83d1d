* Behavioural PFD: two reset flip-flops, 200 ps reset path
.subckt pfd ref_d fb en up upb dn dnb lock_ok vbn_cp vdd vss
abr [ref_d fb en] [dref dfb den] bridge_in
aone one_d pull_high
azero zero_d pull_low
aup one_d dref zero_d reset_d up_d upb_d dff_pfd
adn one_d dfb zero_d reset_d dn_d dnb_d dff_pfd
aboth [up_d dn_d] both_d and_reset
anen den nen_d inv_fast
aor [both_d nen_d] reset_d or_fast
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] bridge_out
block lock_ok vss v = v(vdd,vss)
.model bridge_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model pull_high d_pullup
.model pull_low d_pulldown
.model dff_pfd d_dff(clk_delay=50p set_delay=50p reset_delay=50p)
.model and_reset d_and(rise_delay=200p fall_delay=200p)
.model inv_fast d_inverter(rise_delay=1p fall_delay=1p)
.model or_fast d_or(rise_delay=1p fall_delay=1p)
.ends pfd
