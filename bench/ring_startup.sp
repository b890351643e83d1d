ring start-up from a supply ramp, no initial condition

.include header.spice
.include cells.spice

.param tramp=100n
.csparam supply={vdd}
.csparam tramp={tramp}

* SUPPLY RAMP
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vctl vctrl 0 pwl(0 0 {tramp} {vdd/2})
ibias ibias 0 pwl(0 0 {tramp} 10u)

* BAND BITS
* The controller's outputs follow the supply, so every bit set to one ramps with it.
vb0 b0_src 0 pwl(0 0 {tramp} {vdd})
vb1 b1_src 0 pwl(0 0 {tramp} {vdd})
vb2 b2_src 0 pwl(0 0 {tramp} {vdd})
vb3 b3_src 0 pwl(0 0 {tramp} {vdd})
rb0 b0_src band0 1k
rb1 b1_src band1 1k
rb2 b2_src band2 1k
rb3 b3_src band3 1k

xring vctrl band0 band1 band2 band3 p0 p90 p180 p270 ibias vdd 0 ring

* PHASE LOADS
* The buffers have their own supply, so i(vsup) is the ring alone.
vbuf vddb 0 pwl(0 0 {tramp} {vdd})
xbuf0 p0 clk0 vddb 0 buffer
xbuf1 p90 clk1 vddb 0 buffer
xbuf2 p180 clk2 vddb 0 buffer
xbuf3 p270 clk3 vddb 0 buffer
xload0 clk0 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 m=1
xload1 clk1 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 m=1
xload2 clk2 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 m=1
xload3 clk3 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 m=1

.option method=trap
.control
let half = supply/2
let high = supply

* Code 15 at vmid, code 15 with vctrl at the rail (the most current), code 0 at vmid, then code 15 at
* vmid with the bias current switched off for 200 ns and back on, as when the loop is disabled and
* enabled again.
foreach case 1 2 3 4
  set label = c15_vmid
  let early = 300e-9
  let late = 450e-9
  let stop = 500e-9
  if $case = 2
    set label = c15_vdd
    alter @vctl[pwl] = [ 0 0 $&tramp $&supply ]
  end
  if $case = 3
    set label = c0_vmid
    alter @vctl[pwl] = [ 0 0 $&tramp $&half ]
    alter @vb0[pwl] = [ 0 0 $&tramp 0 ]
    alter @vb1[pwl] = [ 0 0 $&tramp 0 ]
    alter @vb2[pwl] = [ 0 0 $&tramp 0 ]
    alter @vb3[pwl] = [ 0 0 $&tramp 0 ]
  end
  if $case = 4
    set label = c15_rebias
    let early = 800e-9
    let late = 950e-9
    let stop = 1000e-9
    alter @vb0[pwl] = [ 0 0 $&tramp $&high ]
    alter @vb1[pwl] = [ 0 0 $&tramp $&high ]
    alter @vb2[pwl] = [ 0 0 $&tramp $&high ]
    alter @vb3[pwl] = [ 0 0 $&tramp $&high ]
    alter @ibias[pwl] = [ 0 0 $&tramp 10u 300n 10u 301n 0 500n 0 501n 10u ]
  end
  tran 15p $&stop 0 15p

  let diff = v(p0) - v(p180)
  meas tran swing max diff from=200n to=250n
  if swing < 0.3
    echo ERROR: no oscillation in case $label
  end
  let level = 0.8*swing
  meas tran tfirst when diff=level rise=1
  meas tran tlate when v(p0)=v(p180) rise=1 td=200n
  meas tran tnext when v(p0)=v(p180) rise=2 td=200n
  meas tran tquad when v(p90)=v(p270) rise=1 td=tlate

  * Frequency over 16 cycles once the bias filters should have settled, against the same late in the run.
  meas tran tearly0 when v(p0)=v(p180) rise=1 td=$&early
  meas tran tearly16 when v(p0)=v(p180) rise=17 td=$&early
  meas tran tlate0 when v(p0)=v(p180) rise=1 td=$&late
  meas tran tlate16 when v(p0)=v(p180) rise=17 td=$&late

  let period = tnext - tlate
  let startup = (tfirst - tramp)*1e9
  let lag = (tquad - tlate)/period*360
  let freq = 1e-6/period
  let settle = 100*((tlate16 - tlate0)/(tearly16 - tearly0) - 1)
  echo startup_{$label}_ns = $&startup
  echo p90_lag_{$label}_deg = $&lag
  echo f_{$label}_mhz = $&freq
  echo settle_{$label}_pct = $&settle
end
.endc

.end
