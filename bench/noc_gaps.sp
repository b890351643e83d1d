nonoverlap gaps: phi1 against phi2 and phi1b against phi2b at 100 and 75 MHz, filter switches as load

.include $ROOT/build/netlist/sc_filter.spice

* SUPPLIES
vsup100 vdd100 0 {vdd}
vsup75 vdd75 0 {vdd}
vhalf half 0 {vdd/2}

* REFERENCE
vref100 src100 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vref75 src75 0 pulse(0 {vdd} 2n 100p 100p 6.5667n 13.3333n)
rsrc100 src100 ref100 200
rsrc75 src75 ref75 200

* GENERATORS
xnoc100 ref100 phi1_100 phi1b_100 phi2_100 phi2b_100 refd_100 vdd100 0 nonoverlap
xnoc75 ref75 phi1_75 phi1b_75 phi2_75 phi2b_75 refd_75 vdd75 0 nonoverlap

* FILTER SWITCHES
* The filter's plates are held at mid-rail and hold is low, so only the switch gates load the phases.
vmid mid 0 {vdd/2}
rctl100 mid vctrl100 100
rint100 mid vint100 100
rmid100 mid vmid100 100
rhold100 0 hold100 200
xsc100 vctrl100 vint100 vmid100 hold100 phi1_100 phi1b_100 phi2_100 phi2b_100 vdd100 0 sc_filter
rctl75 mid vctrl75 100
rint75 mid vint75 100
rmid75 mid vmid75 100
rhold75 0 hold75 200
xsc75 vctrl75 vint75 vmid75 hold75 phi1_75 phi1b_75 phi2_75 phi2b_75 vdd75 0 sc_filter

* PFD INPUT
xcd100 refd_100 0 sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1
xcd75 refd_75 0 sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1

.option method=trap

.control
tran 5p 60n

* Fourth falling edge of the reference: 37.05 ns at 100 MHz, 48.72 ns at 75 MHz
meas tran p1f_100 when v(phi1_100)=v(half) fall=1 td=36.5n
meas tran p2r_100 when v(phi2_100)=v(half) rise=1 td=36.5n
meas tran p2f_100 when v(phi2_100)=v(half) fall=1 td=36.5n
meas tran p1r_100 when v(phi1_100)=v(half) rise=1 td=36.5n
meas tran p1br_100 when v(phi1b_100)=v(half) rise=1 td=36.5n
meas tran p2bf_100 when v(phi2b_100)=v(half) fall=1 td=36.5n
meas tran p2br_100 when v(phi2b_100)=v(half) rise=1 td=36.5n
meas tran p1bf_100 when v(phi1b_100)=v(half) fall=1 td=36.5n
let gaps_100 = vector(4)
let gaps_100[0] = 1e12 * (p2r_100 - p1f_100)
let gaps_100[1] = 1e12 * (p1r_100 - p2f_100)
let gaps_100[2] = 1e12 * (p2bf_100 - p1br_100)
let gaps_100[3] = 1e12 * (p1bf_100 - p2br_100)
echo gaps at 100 MHz in ps, phi1-phi2 phi2-phi1 phi1b-phi2b phi2b-phi1b: $&gaps_100
let width_100 = 1e12 * (p2f_100 - p2r_100)
echo phi2 width at 100 MHz in ps: $&width_100

meas tran p1f_75 when v(phi1_75)=v(half) fall=1 td=48.2n
meas tran p2r_75 when v(phi2_75)=v(half) rise=1 td=48.2n
meas tran p2f_75 when v(phi2_75)=v(half) fall=1 td=48.2n
meas tran p1r_75 when v(phi1_75)=v(half) rise=1 td=48.2n
meas tran p1br_75 when v(phi1b_75)=v(half) rise=1 td=48.2n
meas tran p2bf_75 when v(phi2b_75)=v(half) fall=1 td=48.2n
meas tran p2br_75 when v(phi2b_75)=v(half) rise=1 td=48.2n
meas tran p1bf_75 when v(phi1b_75)=v(half) fall=1 td=48.2n
let gaps_75 = vector(4)
let gaps_75[0] = 1e12 * (p2r_75 - p1f_75)
let gaps_75[1] = 1e12 * (p1r_75 - p2f_75)
let gaps_75[2] = 1e12 * (p2bf_75 - p1br_75)
let gaps_75[3] = 1e12 * (p1bf_75 - p2br_75)
echo gaps at 75 MHz in ps, phi1-phi2 phi2-phi1 phi1b-phi2b phi2b-phi1b: $&gaps_75
let width_75 = 1e12 * (p2f_75 - p2r_75)
echo phi2 width at 75 MHz in ps: $&width_75

let gap_min = vecmin(gaps_100)
if vecmin(gaps_75) < gap_min
  let gap_min = vecmin(gaps_75)
end
echo gap_min_ps = $&gap_min
rusage time
.endc

.end
