ring at code 15 with vctrl at vdd through the buffer into the divider
.include header.spice
.include cells.spice
.option method=trap

.param release=30n

* SUPPLIES, BIAS AND CONTROLS
vsup vdd 0 {vdd}
vss vss 0 0
ibias ibias 0 10u
vctl vctrl_src 0 {vdd}
rctl vctrl_src vctrl 1k
vband band_src 0 {vdd}
rb0 band_src band0 1k
rb1 band_src band1 1k
rb2 band_src band2 1k
rb3 band_src band3 1k
vrst rst_src 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rrst rst_src rstb 1k
vhold hold_src 0 0
rhold hold_src held 1k

* RING AND BUFFERS
xring vctrl band0 band1 band2 band3 p0 p90 p180 p270 ibias vdd vss ring
xbuf0 p0 clk0 vdd vss buffer
xbuf90 p90 clk90 vdd vss buffer
xbuf180 p180 clk180 vdd vss buffer
xbuf270 p270 clk270 vdd vss buffer
xload0 clk0 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload90 clk90 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload180 clk180 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload270 clk270 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* DIVIDER ON CLK0, DUMMY INPUTS ON THE OTHERS
xdiv clk0 fb div16 rstb vdd vss divider
xpfd fb vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcnt div16 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xdummy90 clk90 dq90 dqb90 held vdd vss tspc_div2
xdummy180 clk180 dq180 dqb180 held vdd vss tspc_div2
xdummy270 clk270 dq270 dqb270 held vdd vss tspc_div2

* The ring is kicked out of its symmetric operating point.
.ic v(p0)=1 v(p180)=0

.control
tran 10p 400n 0 10p
let supply = v(vdd)[0]
let half = supply/2
let n = length(time)
let last = n-1
let before = n-2
let t = time[1,$&last]

* RING FREQUENCY
let ring_start = -1
let ring_stop = -1
meas tran ring_start when v(p0)=v(p180) rise=1 td=20n
meas tran ring_stop when v(p0)=v(p180) rise=101 td=20n
let ring_mhz = 100/(ring_stop-ring_start)/1e6
echo "ring_mhz = $&ring_mhz"

* COUNTS OVER 40 FB PERIODS FROM THE SECOND FB EDGE AFTER RELEASE
let fb_start = -1
let fb_stop = -1
meas tran fb_start when v(fb)=$&half rise=2
meas tran fb_stop when v(fb)=$&half rise=42
let window = (t gt fb_start) and (t le fb_stop)
let ahead = (v(p0)-v(p180)) gt 0
let rises = ahead[1,$&last] gt ahead[0,$&before]
let ring_edges = mean(rises*window)*length(rises)
let high = v(clk0) gt half
let rises = high[1,$&last] gt high[0,$&before]
let clk_edges = mean(rises*window)*length(rises)
let r3_count_error = ring_edges - 8*40
echo "ring_edges = $&ring_edges"
echo "clk0_edges = $&clk_edges"
echo "r3_count_error = $&r3_count_error"
.endc
.end
