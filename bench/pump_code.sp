pump weights: up and down current of every pump code against its number of unit slices, at vctrl 0.9 V
.include $ROOT/spice/charge_pump.spice
.option method=trap

* BIAS REFERENCES
* Independent ideal references, so that the figure is the slices' weighting alone.
vdd vdd 0 {vdd}
vss vss 0 0
iref_p vbp_cp 0 12u
xref_p vbp_cp vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_n vdd vbn_cp 12u
xref_n vbn_cp vbn_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_b vdd vbn 10u
xref_b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
ven0 en0_src 0 0
ven1 en1_src 0 0
ven2 en2_src 0 0
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
ren0 en0_src pump_en0 1k
ren1 en1_src pump_en1 1k
ren2 en2_src pump_en2 1k

* PUMP UNDER TEST
* vctrl is held at the middle of the control window; the pump's current into it flows through vout.
vc vctrl 0 0.9
vout vctrl vctrl_p 0
xcp up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl_p vbp_cp vbn_cp vbn vdd vss charge_pump
.csparam supply = {vdd}

.control
* Each code's current with UP held, then with DN held, at one operating point each.
let iup = vector(8)
let idn = vector(8)
let code = 1
while code < 8
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4)
  let l0 = b0 * $&supply
  let l1 = b1 * $&supply
  let l2 = b2 * $&supply
  alter ven0 dc = $&l0
  alter ven1 dc = $&l1
  alter ven2 dc = $&l2
  alter vup dc = $&supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&supply
  op
  let iup[code] = -i(vout)
  alter vup dc = 0
  alter vupb dc = $&supply
  alter vdn dc = $&supply
  alter vdnb dc = 0
  op
  let idn[code] = i(vout)
  let code = code + 1
end

* FIGURES
* A code n should give n unit currents; the worst departure over codes 2 to 7 and both directions.
let n = vector(8)
let weight_up = iup[1,7] / (iup[1] * n[1,7])
let weight_dn = idn[1,7] / (idn[1] * n[1,7])
let unit_up_ua = 1e6 * iup[1]
let unit_dn_ua = 1e6 * idn[1]
let weight_error_pct = 100 * max(vecmax(abs(weight_up - 1)), vecmax(abs(weight_dn - 1)))
print unit_up_ua unit_dn_ua weight_error_pct
rusage time
.endc
.end
