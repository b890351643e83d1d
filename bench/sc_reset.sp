sc_filter plate exchange, proportional step left on vctrl at the end of phi2
.option method=trap reltol=1e-5 vntol=1e-8 abstol=1e-14

.param tref=10n
.param tedge=100p

* SUPPLY
vdd vdd 0 {vdd}

* PHASES
* ref rises at 0 and falls at 5 ns. At the 50% points phi1 falls at 5.0 ns, phi2 is high from 5.2 to 6.2 ns
* and phi1 returns at 6.4 ns, so both gaps are 200 ps.
vphi1 phi1_src 0 pulse(0 {vdd} 6.35n {tedge} {tedge} 8.5n {tref})
vphi1b phi1b_src 0 pulse({vdd} 0 6.35n {tedge} {tedge} 8.5n {tref})
vphi2 phi2_src 0 pulse(0 {vdd} 5.15n {tedge} {tedge} 0.9n {tref})
vphi2b phi2b_src 0 pulse({vdd} 0 5.15n {tedge} {tedge} 0.9n {tref})

* HOLD
* Hold presets vctrl and vint to each instance's vmid and opens in cycle 2.
vhold hold_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

* FILTER WITH ITS LOAD
* The MIM on vctrl stands for the pump's seven slices, the dump buffer's input and the ring's V-to-I
* input, measured at tt as 85, 77 and 64 fF at 0.6, 0.9 and 1.2 V.
.subckt filter_cell vset vdd phi1_src phi1b_src phi2_src phi2b_src hold_src vctrl vint load_w=6.02
rphi1 phi1_src phi1 200
rphi1b phi1b_src phi1b 200
rphi2 phi2_src phi2 200
rphi2b phi2b_src phi2b 200
rhold hold_src hold 1k
rmid vset vmid 200
xf vctrl vint vmid hold phi1 phi1b phi2 phi2b vdd 0 sc_filter
xload vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={load_w} l={load_w}
.ends

* INSTANCES
* At each level one instance gets a positive packet, one a negative packet and one none.
vset06 vset06 0 0.6
vset09 vset09 0 0.9
vset12 vset12 0 1.2
xp06 vset06 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src p06_vctrl p06_vint filter_cell load_w=6.34
xn06 vset06 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src n06_vctrl n06_vint filter_cell load_w=6.34
xr06 vset06 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src r06_vctrl r06_vint filter_cell load_w=6.34
xp09 vset09 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src p09_vctrl p09_vint filter_cell load_w=6.02
xn09 vset09 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src n09_vctrl n09_vint filter_cell load_w=6.02
xr09 vset09 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src r09_vctrl r09_vint filter_cell load_w=6.02
xp12 vset12 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src p12_vctrl p12_vint filter_cell load_w=5.46
xn12 vset12 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src n12_vctrl n12_vint filter_cell load_w=5.46
xr12 vset12 vdd phi1_src phi1b_src phi2_src phi2b_src hold_src r12_vctrl r12_vint filter_cell load_w=5.46
.ic v(p06_vctrl)=0.6 v(p06_vint)=0.6 v(n06_vctrl)=0.6 v(n06_vint)=0.6 v(r06_vctrl)=0.6 v(r06_vint)=0.6
.ic v(p09_vctrl)=0.9 v(p09_vint)=0.9 v(n09_vctrl)=0.9 v(n09_vint)=0.9 v(r09_vctrl)=0.9 v(r09_vint)=0.9
.ic v(p12_vctrl)=1.2 v(p12_vint)=1.2 v(n12_vctrl)=1.2 v(n12_vint)=1.2 v(r12_vctrl)=1.2 v(r12_vint)=1.2

* PUMP PACKETS
* 60 uA for 0.5 ns at the pump event of cycle 4, centred at 40.6 ns.
ip06 0 p06_vctrl pwl(0 0 40.3n 0 40.35n 60u 40.85n 60u 40.9n 0)
in06 n06_vctrl 0 pwl(0 0 40.3n 0 40.35n 60u 40.85n 60u 40.9n 0)
ip09 0 p09_vctrl pwl(0 0 40.3n 0 40.35n 60u 40.85n 60u 40.9n 0)
in09 n09_vctrl 0 pwl(0 0 40.3n 0 40.35n 60u 40.85n 60u 40.9n 0)
ip12 0 p12_vctrl pwl(0 0 40.3n 0 40.35n 60u 40.85n 60u 40.9n 0)
in12 n12_vctrl 0 pwl(0 0 40.3n 0 40.35n 60u 40.85n 60u 40.9n 0)

.tran 10p 47n 0 10p

.control
set num_threads=1
run

* The step is read at the end of phi1, before its switches open, and the residual as phi2 starts
* to fall, each against the instance without a packet, so the switches' own charge drops out.
let worst = 0
foreach level 06 09 12
  let vr = v(r{$level}_vctrl) - v(r{$level}_vint)
  meas tran ref0 find vr at=40.2n
  meas tran ref1 find vr at=44.9n
  meas tran ref2 find vr at=46.15n
  foreach sign p n
    let vs = v({$sign}{$level}_vctrl) - v({$sign}{$level}_vint)
    meas tran s0 find vs at=40.2n
    meas tran s1 find vs at=44.9n
    meas tran s2 find vs at=46.15n
    let step = (s1 - s0) - (ref1 - ref0)
    let left = (s2 - s0) - (ref2 - ref0)
    let share = 100 * left / step
    let step_mv = 1e3 * step
    echo "step_mv_{$sign}{$level} = $&step_mv"
    echo "share_pct_{$sign}{$level} = $&share"
    if abs(share) > worst
      let worst = abs(share)
    end
  end
end
echo "residual_pct = $&worst"
rusage time
.endc
.end
