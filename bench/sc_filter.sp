sc_filter charge packet, held step and switch ripple
.include header.spice
.include cells.spice
.option method=trap

.param tref=10n
.param tedge=100p

* SUPPLY
vdd vdd 0 {vdd}

* IDEAL PHASES
* ref rises at 0 and falls at 5 ns. At the 50% points phi1 falls at 5.0 ns, phi2 is high from 5.2 to 6.2 ns and phi1 returns at 6.4 ns.
vphi1 phi1_src 0 pulse(0 {vdd} 6.35n {tedge} {tedge} 8.5n {tref})
vphi1b phi1b_src 0 pulse({vdd} 0 6.35n {tedge} {tedge} 8.5n {tref})
vphi2 phi2_src 0 pulse(0 {vdd} 5.15n {tedge} {tedge} 0.9n {tref})
vphi2b phi2b_src 0 pulse({vdd} 0 5.15n {tedge} {tedge} 0.9n {tref})

* HOLD
* Hold presets vctrl and vint to each instance's vmid, then opens before the packet.
vhold hold_src 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)

* FILTER UNDER TEST
.subckt filter_cell vset vdd phi1_src phi1b_src phi2_src phi2b_src hold_src vctrl vint
rphi1 phi1_src phi1 200
rphi1b phi1b_src phi1b 200
rphi2 phi2_src phi2 200
rphi2b phi2b_src phi2b 200
rhold hold_src hold 1k
rmid vset vmid 200
xf vctrl vint vmid hold phi1 phi1b phi2 phi2b vdd 0 sc_filter
* ring input and pump output on vctrl
xload vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends

vset06 vset06 0 0.6
vset09 vset09 0 {vdd/2}
vset12 vset12 0 1.2
xstep vset09 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src step_vctrl step_vint filter_cell
xr06 vset06 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src r06_vctrl r06_vint filter_cell
xr09 vset09 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src r09_vctrl r09_vint filter_cell
xr12 vset12 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src r12_vctrl r12_vint filter_cell

* PUMP PACKET
* 60 uA for 0.5 ns at the pump event of cycle 6, centred at 60.6 ns.
ipkt 0 step_vctrl pwl(0 0 60.3n 0 60.35n 60u 60.85n 60u 60.9n 0)

.tran 20p 100n

.control
run
let vp_step = v(step_vctrl) - v(step_vint)
let vp_ref = v(r09_vctrl) - v(r09_vint)

* PROPORTIONAL STEP
meas tran vp0 find vp_step at=60.2n
meas tran vp0_ref find vp_ref at=60.2n
meas tran vp1 find vp_step at=61.5n
meas tran vp1_ref find vp_ref at=61.5n
let scf_step_mv = 1e3 * ((vp1 - vp0) - (vp1_ref - vp0_ref))
let half = vp0 + (vp1 - vp0) / 2
meas tran t_rise when vp_step=$&half rise=1 from=60.2n to=61.5n
meas tran t_fall when vp_step=$&half fall=1 from=61.5n to=70n
let scf_hold_ns = 1e9 * (t_fall - t_rise)

* RESIDUAL AND INTEGRAL STEP
meas tran vp_phi2 find vp_step at=66.1n
meas tran vp_phi2_ref find vp_ref at=66.1n
let scf_phi2_residual_mv = 1e3 * ((vp_phi2 - vp0) - (vp_phi2_ref - vp0_ref))
meas tran vp2 find vp_step at=68n
meas tran vp2_ref find vp_ref at=68n
let scf_residual_mv = 1e3 * ((vp2 - vp0) - (vp2_ref - vp0_ref))
meas tran vi0 find v(step_vint) at=60.2n
meas tran vi2 find v(step_vint) at=68n
meas tran vi0_ref find v(r09_vint) at=60.2n
meas tran vi2_ref find v(r09_vint) at=68n
let scf_int_step_mv = 1e3 * ((vi2 - vi0) - (vi2_ref - vi0_ref))

* RIPPLE
* The fundamental is taken over cycle 9 after removing the straight-line drift of vint.
let arg = 2 * pi * time / 10n
foreach level 06 09 12
  let vc = v(r{$level}_vctrl)
  meas tran vmax max vc from=80n to=90n
  meas tran vmin min vc from=80n to=90n
  meas tran vi_a find v(r{$level}_vint) at=80n
  meas tran vi_b find v(r{$level}_vint) at=90n
  let detrended = vc - vi_a - (vi_b - vi_a) * (time - 80n) / 10n
  let in_phase = detrended * cos(arg)
  let quadrature = detrended * sin(arg)
  meas tran sum_c integ in_phase from=80n to=90n
  meas tran sum_s integ quadrature from=80n to=90n
  let scf_ripple_pp_mv_{$level} = 1e3 * (vmax - vmin)
  let scf_ripple_fund_mv_{$level} = 1e3 * 2 / 10n * sqrt(sum_c^2 + sum_s^2)
  let scf_drift_uv_per_cycle_{$level} = 1e6 * (vi_b - vi_a)
  meas tran vc_mean avg vc from=80n to=90n
  let scf_vctrl_mean_{$level} = vc_mean
end

print scf_step_mv scf_hold_ns scf_phi2_residual_mv scf_residual_mv scf_int_step_mv
print scf_ripple_pp_mv_06 scf_ripple_fund_mv_06 scf_drift_uv_per_cycle_06 scf_vctrl_mean_06
print scf_ripple_pp_mv_09 scf_ripple_fund_mv_09 scf_drift_uv_per_cycle_09 scf_vctrl_mean_09
print scf_ripple_pp_mv_12 scf_ripple_fund_mv_12 scf_drift_uv_per_cycle_12 scf_vctrl_mean_12
wrdata sc_filter_waves v(step_vctrl) v(step_vint) v(r09_vctrl) v(r09_vint) v(r06_vctrl) v(r12_vctrl)
.endc
.end
