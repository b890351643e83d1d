quadrature spacing of the ring and its four buffers at 800 MHz
.option method=trap

* cycles must be even, since the divider's first stage loads clk0 differently on alternate cycles.
.param target_mhz=800 skip_cycles=0 cycles=2 band_code=8 vctrl_set={vdd/2}
.csparam supply={vdd}
.csparam target={target_mhz*1e6}
.csparam skip={skip_cycles}
.csparam cycles={cycles}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vss vss 0 0
ibias ibias 0 10u
vctl vctrl_src 0 {vctrl_set}
rctl vctrl_src vctrl 1k

* BAND BITS
vb0 band0_src 0 {vdd*(floor(band_code/1) - 2*floor(band_code/2))}
vb1 band1_src 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
vb2 band2_src 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
vb3 band3_src 0 {vdd*(floor(band_code/8) - 2*floor(band_code/16))}
rb0 band0_src band0 1k
rb1 band1_src band1 1k
rb2 band2_src band2 1k
rb3 band3_src band3 1k

* RING AND BUFFERS
xring vctrl band0 band1 band2 band3 p0 p90 p180 p270 ibias vdd vss ring
xbuf0 p0 clk0 vddb vss buffer
xbuf90 p90 clk90 vddb vss buffer
xbuf180 p180 clk180 vddb vss buffer
xbuf270 p270 clk270 vddb vss buffer

* LOADS OF THE CORE
xdiv1 clk0 div2 div2b vdd vdd vss tspc_div2
xdiv2_clock div2 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xdummy90 clk90 dummy90_q dummy90_qb vss vdd vss tspc_div2
xdummy180 clk180 dummy180_q dummy180_qb vss vdd vss tspc_div2
xdummy270 clk270 dummy270_q dummy270_qb vss vdd vss tspc_div2
xw_p0 p0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xw_p90 p90 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xw_p180 p180 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xw_p270 p270 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xw_clk0 clk0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_clk90 clk90 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_clk180 clk180 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_clk270 clk270 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* The duty monitor is disabled in operation, so each phase sees its first filter resistor and gate junctions.
xduty vdd vss vss vss clk0 clk90 clk180 clk270 high0 high90 duty_mon

* OUTPUT LOADS
xload0 clk0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xload90 clk90 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xload180 clk180 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xload270 clk270 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* INSTRUMENTS
* Running integrals on 1 F: rising edges of clk0 (one volt each), the buffers' supply charge (nC), and each
* buffer's feedback voltage a - b and input level a (V ns). Window means are taken as differences of these,
* because meas avg is off by millivolts on a coarse time step.
* The edges are counted on clk0 clipped to 0.3 to 0.7 of the supply, so ringing near the rails cannot run the
* count ahead of the edges. A count of n.8 is past the middle of the nth edge.
bclip clipped 0 v=min(max(v(clk0), 0.3*{vdd}), 0.7*{vdd})
bedges 0 edges i=max(ddt(v(clipped)), 0)/(0.4*{vdd})
bcharge 0 charge i=-1e9*i(vbuf)
bfb0 0 fb0 i=1e9*(v(xbuf0.a) - v(xbuf0.b))
bfb90 0 fb90 i=1e9*(v(xbuf90.a) - v(xbuf90.b))
bfb180 0 fb180 i=1e9*(v(xbuf180.a) - v(xbuf180.b))
bfb270 0 fb270 i=1e9*(v(xbuf270.a) - v(xbuf270.b))
bgate0 0 gate0 i=1e9*v(xbuf0.a)
bgate90 0 gate90 i=1e9*v(xbuf90.a)
bgate180 0 gate180 i=1e9*v(xbuf180.a)
bgate270 0 gate270 i=1e9*v(xbuf270.a)
cedges edges 0 1
ccharge charge 0 1
cfb0 fb0 0 1
cfb90 fb90 0 1
cfb180 fb180 0 1
cfb270 fb270 0 1
cgate0 gate0 0 1
cgate90 gate90 0 1
cgate180 gate180 0 1
cgate270 gate270 0 1

* START
.param ic_p0={0.15*vdd} ic_p90={0.25*vdd} ic_p180={0.35*vdd} ic_p270={0.25*vdd} ic_vtop={0.6*vdd}
.param ic_a0={0.4*vdd} ic_a90={0.5*vdd} ic_a180={0.6*vdd} ic_a270={0.5*vdd}
.param ic_b0={vdd} ic_b90={vdd/2} ic_b180=0 ic_b270={vdd/2}
* The divider stage on clk0 restarts from its own state too, because from an operating point taken with clk0
* high it needs gmin stepping, about 570 Newton iterations.
.param ic_x={vdd} ic_y=0 ic_qbi={vdd} ic_qi=0 ic_qn={vdd} ic_div2=0 ic_div2b={vdd}
.ic v(p0)={ic_p0} v(p90)={ic_p90} v(p180)={ic_p180} v(p270)={ic_p270} v(xring.vtop)={ic_vtop}
+ v(xbuf0.a)={ic_a0} v(xbuf90.a)={ic_a90} v(xbuf180.a)={ic_a180} v(xbuf270.a)={ic_a270}
+ v(xbuf0.b)={ic_b0} v(xbuf90.b)={ic_b90} v(xbuf180.b)={ic_b180} v(xbuf270.b)={ic_b270}
+ v(xdiv1.x)={ic_x} v(xdiv1.y)={ic_y} v(xdiv1.qbi)={ic_qbi} v(xdiv1.qi)={ic_qi} v(xdiv1.qn)={ic_qn}
+ v(div2)={ic_div2} v(div2b)={ic_div2b}
+ v(edges)=0 v(charge)=0 v(fb0)=0 v(fb90)=0 v(fb180)=0 v(fb270)=0 v(gate0)=0 v(gate90)=0 v(gate180)=0 v(gate270)=0

.control
let level = supply/2
let vmid = supply/2

* The band and vctrl steps assume the tuning that the model bench measures: frequency grows as (8 + code)^0.65
* and by about 44% a volt.
let shape = 0.65
let gain_per_volt = 0.44

* BAND FROM A PROBE OF BAND 8
stop when v(edges) > 3.8
tran 20p 100n 0 20p
meas tran probe_start when v(clk0)=$&level rise=1
meas tran probe_end when v(clk0)=$&level rise=3
let probe_hz = 2/(probe_end - probe_start)
let code = floor(16*exp(ln(target/probe_hz)/shape) - 7.5)
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
let vset = vmid + (ln(target/probe_hz) - shape*ln((8 + code)/16))/gain_per_volt
let bit0 = supply*(code - 2*floor(code/2))
let bit1 = supply*(floor(code/2) - 2*floor(code/4))
let bit2 = supply*(floor(code/4) - 2*floor(code/8))
let bit3 = supply*floor(code/8)
alter vb0 dc = $&bit0
alter vb1 dc = $&bit1
alter vb2 dc = $&bit2
alter vb3 dc = $&bit3
alter vctl dc = $&vset

* VCTRL ON THE CHOSEN BAND
delete all
stop when v(edges) > 8.8
resume
meas tran band_start when v(clk0)=$&level rise=6
meas tran band_end when v(clk0)=$&level rise=8
let band_hz = 2/(band_end - band_start)
let vset = vset + ln(target/band_hz)/gain_per_volt
alter vctl dc = $&vset

* COUPLING
* A buffer's mean feedback voltage is the error of its mean input level times a gain of 2 to 3. The gain is taken
* from the drift of both between two windows, and one Newton step sets the couplings for the measured run.
* Waiting instead costs 50 to 80 ns, since the couplings settle with 10 to 20 ns.
delete all
stop when v(edges) > 14.8
resume
meas tran early_start when v(clk0)=$&level rise=10
meas tran early_end when v(clk0)=$&level rise=12
meas tran late_start when v(clk0)=$&level rise=12
meas tran late_middle when v(clk0)=$&level rise=13
meas tran late_end when v(clk0)=$&level rise=14
let settled_hz = 2/(late_end - late_start)

* The state is taken an eighth of a period after a clk0 edge. Both runs take the same time step, because the
* couplings settle to levels up to 2 mV apart on 40 and 25 ps. The first-stage outputs are part of the state,
* since one restarted from its operating point in mid-edge passes about 1 mV of charge through its feedback
* resistor. vctrl is left as it is for the measured run, because a step of it moves the ring's mean level and
* with it every coupling.
let snapshot = late_middle + 1/(8*settled_hz)
let sxy = 0
let sxx = 0
foreach phase 0 90 180 270
  meas tran fb{$phase}_early_start find v(fb{$phase}) at=$&early_start
  meas tran fb{$phase}_early_end find v(fb{$phase}) at=$&early_end
  meas tran fb{$phase}_late_start find v(fb{$phase}) at=$&late_start
  meas tran fb{$phase}_late_end find v(fb{$phase}) at=$&late_end
  meas tran gate{$phase}_early_start find v(gate{$phase}) at=$&early_start
  meas tran gate{$phase}_early_end find v(gate{$phase}) at=$&early_end
  meas tran gate{$phase}_late_start find v(gate{$phase}) at=$&late_start
  meas tran gate{$phase}_late_end find v(gate{$phase}) at=$&late_end
  let fb{$phase}_early = 1e-9*(fb{$phase}_early_end - fb{$phase}_early_start)/(early_end - early_start)
  let fb{$phase}_late = 1e-9*(fb{$phase}_late_end - fb{$phase}_late_start)/(late_end - late_start)
  let gate{$phase}_early = 1e-9*(gate{$phase}_early_end - gate{$phase}_early_start)/(early_end - early_start)
  let gate{$phase}_late = 1e-9*(gate{$phase}_late_end - gate{$phase}_late_start)/(late_end - late_start)
  let sxy = sxy + (fb{$phase}_early - fb{$phase}_late)*(gate{$phase}_early - gate{$phase}_late)
  let sxx = sxx + (gate{$phase}_early - gate{$phase}_late)^2
  meas tran snap_p{$phase} find v(p{$phase}) at=$&snapshot
  meas tran snap_a{$phase} find v(xbuf{$phase}.a) at=$&snapshot
  meas tran snap_b{$phase} find v(xbuf{$phase}.b) at=$&snapshot
end
meas tran snap_vtop find v(xring.vtop) at=$&snapshot
foreach node x y qbi qi qn
  meas tran snap_{$node} find v(xdiv1.{$node}) at=$&snapshot
end
meas tran snap_div2 find v(div2) at=$&snapshot
meas tran snap_div2b find v(div2b) at=$&snapshot

* The four buffers share one gain, fitted over all of them. Their own gains agree within 2% once the ring has
* settled, whereas a fit to one buffer whose level barely moved is spoilt by what is left of the vctrl step.
let gain = sxy/sxx
foreach phase 0 90 180 270
  let start_p = snap_p{$phase}
  let start_a = snap_a{$phase} - fb{$phase}_late/gain
  let start_b = snap_b{$phase}
  alterparam ic_p{$phase} = $&start_p
  alterparam ic_a{$phase} = $&start_a
  alterparam ic_b{$phase} = $&start_b
end
alterparam ic_vtop = $&snap_vtop
foreach node x y qbi qi qn div2 div2b
  let start = snap_{$node}
  alterparam ic_{$node} = $&start
end
alterparam band_code = $&code
alterparam vctrl_set = $&vset
set chosen_code = "$&code"
set chosen_vctrl = "$&vset"

* MEASURED RUN
reset
delete all
let stop_count = skip + cycles + 1.8
stop when v(edges) > $&stop_count
tran 20p 100n 0 20p

* SPACING OF THE FOUR PHASES
let level = supply/2
let first = skip + 1
let last = skip + cycles + 1
meas tran edge_first when v(clk0)=$&level rise=$&first
meas tran edge_last when v(clk0)=$&level rise=$&last
let span = edge_last - edge_first
let sum90 = 0
let sum180 = 0
let sum270 = 0
let edge = first
while edge < last
  let next = edge + 1
  meas tran edge_0 when v(clk0)=$&level rise=$&edge
  meas tran edge_90 when v(clk90)=$&level rise=1 td=$&edge_0
  meas tran edge_180 when v(clk180)=$&level rise=1 td=$&edge_0
  meas tran edge_270 when v(clk270)=$&level rise=1 td=$&edge_0
  meas tran edge_next when v(clk0)=$&level rise=$&next
  if (edge_90 >= edge_180) | (edge_180 >= edge_270) | (edge_270 >= edge_next)
    echo "ERROR: the phases are out of order after clk0 edge $&edge"
  end
  let sum90 = sum90 + edge_90 - edge_0
  let sum180 = sum180 + edge_180 - edge_0
  let sum270 = sum270 + edge_270 - edge_0
  let edge = next
end
let spacing_0_90 = 360*sum90/span
let spacing_90_180 = 360*(sum180 - sum90)/span
let spacing_180_270 = 360*(sum270 - sum180)/span
let spacing_270_0 = 360 - spacing_0_90 - spacing_90_180 - spacing_180_270
let worst_low = max(abs(spacing_0_90 - 90), abs(spacing_90_180 - 90))
let worst_high = max(abs(spacing_180_270 - 90), abs(spacing_270_0 - 90))
let spacing_error_deg = max(worst_low, worst_high)
let freq_mhz = cycles/span/1e6

* SETTLING AND POWER OVER THE SAME CYCLES
* About 0.1 deg a millivolt of coupling error, so a drift above 3 mV means that the Newton step failed.
let coupling_drift_mv = 0
foreach phase 0 90 180 270
  meas tran fb{$phase}_first find v(fb{$phase}) at=$&edge_first
  meas tran fb{$phase}_last find v(fb{$phase}) at=$&edge_last
  let drift = abs(1e-6*(fb{$phase}_last - fb{$phase}_first)/span)
  let coupling_drift_mv = max(coupling_drift_mv, drift)
end
meas tran charge_first find v(charge) at=$&edge_first
meas tran charge_last find v(charge) at=$&edge_last
let buffer_power_uw = 1e-3*supply*(charge_last - charge_first)/span
let band_code = $chosen_code
let vctrl_v = $chosen_vctrl
if abs(freq_mhz - target/1e6) > 0.02*target/1e6
  echo "ERROR: the ring runs at $&freq_mhz MHz, more than 2% from the target"
end
if coupling_drift_mv > 3
  echo "ERROR: the couplings still drift by $&coupling_drift_mv mV"
end
print spacing_0_90 spacing_90_180 spacing_180_270 spacing_270_0
print spacing_error_deg freq_mhz band_code vctrl_v coupling_drift_mv buffer_power_uw

* CPU TIME
* ngspice keeps no vector of its whole CPU time, so it is read from /proc for this process and its children.
* This covers the parsing and both runs, whereas rusage would give the analysis time of the measured run alone.
shell python3 -c "import os; pid = os.getppid(); shell = open('/proc/%d/comm' % pid).read().strip() in ('sh', 'dash', 'bash'); pid = int(open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split()[1]) if shell else pid; ticks = open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split()[11:15]; print('cpu_s', chr(61), round(sum(map(int, ticks)) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
