charge pump transient: net charge and vctrl glitch in lock, and a lone 0.5 ns up pulse
.include header.spice
.include cells.spice
.option method=trap

* BIAS REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iref_p vbp_cp 0 12u
xref_p vbp_cp vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_n vdd vbn_cp 12u
xref_n vbn_cp vbn_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_b vdd vbn 10u
xref_b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmid vmid 0 0.9
.csparam supply = {vdd}

* CODE 5
ren0 vdd pump_en0 1k
ren1 vss pump_en1 1k
ren2 vdd pump_en2 1k

* LOCK: UP AND DN TOGETHER FOR 1 NS EVERY 10 NS
vup_a up_a_src 0 pulse(0 {vdd} 2n 80p 80p 0.92n 10n)
vupb_a upb_a_src 0 pulse({vdd} 0 2n 80p 80p 0.92n 10n)
vdn_a dn_a_src 0 pulse(0 {vdd} 2n 80p 80p 0.92n 10n)
vdnb_a dnb_a_src 0 pulse({vdd} 0 2n 80p 80p 0.92n 10n)
rup_a up_a_src up_a 500
rupb_a upb_a_src upb_a 500
rdn_a dn_a_src dn_a 500
rdnb_a dnb_a_src dnb_a 500
xpump_a up_a upb_a dn_a dnb_a pump_en0 pump_en1 pump_en2 pump_a vbp_cp vbn_cp vbn vdd vss charge_pump
vsense_a pump_a vctrl_a 0
xcp_a vctrl_a vss sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6 mf=1 m=1
rzero_a vctrl_a vint_a 8k
xcint_a vint_a vss sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5 mf=1 m=1
rbleed_a vctrl_a vmid 1g

* LONE UP PULSE OF 0.5 NS
vup_b up_b_src 0 pulse(0 {vdd} 2n 80p 80p 0.42n 10n)
vupb_b upb_b_src 0 pulse({vdd} 0 2n 80p 80p 0.42n 10n)
rup_b up_b_src up_b 500
rupb_b upb_b_src upb_b 500
rdn_b vss dn_b 500
rdnb_b vdd dnb_b 500
xpump_b up_b upb_b dn_b dnb_b pump_en0 pump_en1 pump_en2 pump_b vbp_cp vbn_cp vbn vdd vss charge_pump
vsense_b pump_b vctrl_b 0
xcp_b vctrl_b vss sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6 mf=1 m=1
rzero_b vctrl_b vint_b 8k
xcint_b vint_b vss sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5 mf=1 m=1
rbleed_b vctrl_b vmid 1g

.control
tran 10p 200n

* NET CHARGE PER CYCLE, LAST TEN CYCLES
meas tran charge_a integ i(vsense_a) from = 100n to = 200n
meas tran charge_b integ i(vsense_b) from = 100n to = 200n
let q_lock_fc = charge_a / 10 * 1e15
let q_up_half_ns_fc = charge_b / 10 * 1e15

* GLITCH IN THE LAST LOCK CYCLE
meas tran before_a find v(vctrl_a) at = 191.9n
meas tran high_a max v(vctrl_a) from = 191.9n to = 200n
meas tran low_a min v(vctrl_a) from = 191.9n to = 200n
let glitch_lock_mv = 1000 * max(high_a - before_a, before_a - low_a)

* KICK FROM THE LAST LONE UP PULSE
meas tran before_b find v(vctrl_b) at = 191.9n
meas tran high_b max v(vctrl_b) from = 191.9n to = 200n
let peak_up_mv = 1000 * (high_b - before_b)

* DUMP TRACKING
let dump_error_a = abs(v(xpump_a.vdump) - v(vctrl_a))
let dump_error_b = abs(v(xpump_b.vdump) - v(vctrl_b))
meas tran dump_a max dump_error_a from = 100n to = 200n
meas tran dump_b max dump_error_b from = 100n to = 200n
let dump_lock_mv = 1000 * dump_a
let dump_up_mv = 1000 * dump_b

print q_lock_fc q_up_half_ns_fc glitch_lock_mv peak_up_mv dump_lock_mv dump_up_mv
.endc
.end
