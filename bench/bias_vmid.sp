bias vmid buffer charging Cint and Cp through the sc_filter hold switches from 0 V
.include header.spice
.include cells.spice

.param fref=100e6
.param tref={1/fref}
.param tedge=100p
.param ramp_end={10*tref}
.param hold_warm={100*tref}
.param start_cold={40*tref}

* SUPPLIES
* Case warm has the bias running before hold. Case cold raises en and hold together.
vdd_warm vdd_warm 0 pwl(0 0 {ramp_end} {vdd})
vdd_cold vdd_cold 0 pwl(0 0 {ramp_end} {vdd})

* REFERENCE
vref ref_src 0 pulse(0 {vdd} {ramp_end} {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_src ref 200

* ENABLE AND HOLD
ven_warm en_warm_src 0 pwl(0 0 {ramp_end} {vdd})
ren_warm en_warm_src en_warm 1k
vhold_warm hold_warm_src 0 pwl(0 0 {hold_warm} 0 {hold_warm+tedge} {vdd})
rhold_warm hold_warm_src hold_warm 1k
ven_cold en_cold_src 0 pwl(0 0 {start_cold} 0 {start_cold+tedge} {vdd})
ren_cold en_cold_src en_cold 1k
rhold_cold en_cold_src hold_cold 1k

* FILTER PHASES, PARKED IN PHI1
vphi1 phi1_src 0 pwl(0 0 {ramp_end} {vdd})
rphi1 phi1_src phi1 1k
vphi2b phi2b_src 0 pwl(0 0 {ramp_end} {vdd})
rphi2b phi2b_src phi2b 1k
rphi1b phi1b 0 1k
rphi2 phi2 0 1k

* WARM CASE
xbias_warm en_warm ref vbp_warm vbn_cp_warm vbn_warm ibias_warm vmid_warm vdd_warm 0 bias
xib_warm ibias_warm ibias_warm vdd_warm vdd_warm sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf_warm vctrl_warm vint_warm vmid_warm hold_warm phi1 phi1b phi2 phi2b vdd_warm 0 sc_filter

* COLD CASE
xbias_cold en_cold ref vbp_cold vbn_cp_cold vbn_cold ibias_cold vmid_cold vdd_cold 0 bias
xib_cold ibias_cold ibias_cold vdd_cold vdd_cold sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf_cold vctrl_cold vint_cold vmid_cold hold_cold phi1 phi1b phi2 phi2b vdd_cold 0 sc_filter

.option method=trap

.control
let tcyc = 1/100e6
let tstop = 140*tcyc
tran 50p $&tstop uic
let t0_warm = 100*tcyc
let t0_cold = 40*tcyc
let fbeg = 136*tcyc

foreach case warm cold
  let t0 = t0_{$case}
  let t160 = t0 + 16*tcyc
  meas tran vfinal avg v(vmid_{$case}) from=$&fbeg to=$&tstop
  meas tran vsup avg v(vdd_{$case}) from=$&fbeg to=$&tstop
  meas tran vint160 find v(vint_{$case}) at=$&t160
  meas tran vctrl160 find v(vctrl_{$case}) at=$&t160
  let err_int = abs(v(vint_{$case}) - vfinal)
  let err_ctrl = abs(v(vctrl_{$case}) - vfinal)
  let out = ((err_int gt 0.01*vfinal) + (err_ctrl gt 0.01*vfinal)) gt 0
  let t_last = vecmax(time*out)
  let settle_ns = (t_last - t0)*1e9
  let e_int = 100*abs(vint160 - vfinal)/vfinal
  let e_ctrl = 100*abs(vctrl160 - vfinal)/vfinal
  let r8_error_pct = e_int
  if e_ctrl > e_int
    let r8_error_pct = e_ctrl
  end
  let vmid_error_pct = 100*(vfinal - vsup/2)/(vsup/2)
  echo "case = $case"
  echo "vmid_final_v = $&vfinal"
  echo "vmid_error_pct = $&vmid_error_pct"
  echo "settle_1pct_ns = $&settle_ns"
  echo "r8_error_pct = $&r8_error_pct"
end
set wr_singlescale
set wr_vecnames
wrdata bias_vmid.txt v(vmid_warm) v(vint_warm) v(vctrl_warm) v(vmid_cold) v(vint_cold) v(vctrl_cold) v(xbias_cold.gvm) v(vbn_cold)
.endc

.end
