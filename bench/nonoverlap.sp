nonoverlap: phase widths, gaps, ref_d delay and skew at 100 MHz and 75 MHz
.include header.spice
.include cells.spice

.option method=trap
.param tr=100p

* SOURCES
vdd100 vdd100 0 {vdd}
vdd75 vdd75 0 {vdd}
vref100 src100 0 pulse(0 {vdd} 2n {tr} {tr} {5n-tr} 10n)
vref75 src75 0 pulse(0 {vdd} 2n {tr} {tr} {6.6667n-tr} 13.3333n)
rsrc100 src100 ref100 200
rsrc75 src75 ref75 200

* DEVICES UNDER TEST
xdut100 ref100 phi1_100 phi1b_100 phi2_100 phi2b_100 refd_100 vdd100 0 nonoverlap
xdut75 ref75 phi1_75 phi1b_75 phi2_75 phi2b_75 refd_75 vdd75 0 nonoverlap

* LOADS
.subckt phase_load node
xc node 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1
.ends
.subckt pfd_input node
xc node 0 sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1
.ends
xl1 phi1_100 phase_load
xl2 phi1b_100 phase_load
xl3 phi2_100 phase_load
xl4 phi2b_100 phase_load
xl5 refd_100 pfd_input
xl6 phi1_75 phase_load
xl7 phi1b_75 phase_load
xl8 phi2_75 phase_load
xl9 phi2b_75 phase_load
xl10 refd_75 pfd_input

.tran 5p 60n

* 100 MHZ, FOURTH CYCLE
.meas tran a_p1f when v(phi1_100)={vdd/2} fall=1 td=36.5n
.meas tran a_p1bf when v(phi1b_100)={vdd/2} rise=1 td=36.5n
.meas tran a_p2r when v(phi2_100)={vdd/2} rise=1 td=36.5n
.meas tran a_p2br when v(phi2b_100)={vdd/2} fall=1 td=36.5n
.meas tran a_p2f when v(phi2_100)={vdd/2} fall=1 td=36.5n
.meas tran a_p2bf when v(phi2b_100)={vdd/2} rise=1 td=36.5n
.meas tran a_p1r when v(phi1_100)={vdd/2} rise=1 td=36.5n
.meas tran a_p1br when v(phi1b_100)={vdd/2} fall=1 td=36.5n
.meas tran a_refr when v(ref100)={vdd/2} rise=1 td=41.5n
.meas tran a_refdr when v(refd_100)={vdd/2} rise=1 td=41.5n
.meas tran a_reff when v(ref100)={vdd/2} fall=1 td=36.5n
.meas tran a_refdf when v(refd_100)={vdd/2} fall=1 td=36.5n
.meas tran a_idd avg i(vdd100) from=30n to=50n
.meas tran phi2_width_100_ps param='(a_p2f-a_p2r)*1e12'
.meas tran gap_fall_100_ps param='(min(a_p2r,a_p2br)-max(a_p1f,a_p1bf))*1e12'
.meas tran gap_rise_100_ps param='(min(a_p1r,a_p1br)-max(a_p2f,a_p2bf))*1e12'
.meas tran refd_rise_100_ps param='(a_refdr-a_refr)*1e12'
.meas tran refd_fall_100_ps param='(a_refdf-a_reff)*1e12'
.meas tran phi1_skew_100_ps param='max(abs(a_p1f-a_p1bf),abs(a_p1r-a_p1br))*1e12'
.meas tran phi2_skew_100_ps param='max(abs(a_p2r-a_p2br),abs(a_p2f-a_p2bf))*1e12'
.meas tran power_100_uw param='-a_idd*vdd*1e6'

* 75 MHZ, FOURTH CYCLE
.meas tran b_p1f when v(phi1_75)={vdd/2} fall=1 td=48.2n
.meas tran b_p1bf when v(phi1b_75)={vdd/2} rise=1 td=48.2n
.meas tran b_p2r when v(phi2_75)={vdd/2} rise=1 td=48.2n
.meas tran b_p2br when v(phi2b_75)={vdd/2} fall=1 td=48.2n
.meas tran b_p2f when v(phi2_75)={vdd/2} fall=1 td=48.2n
.meas tran b_p2bf when v(phi2b_75)={vdd/2} rise=1 td=48.2n
.meas tran b_p1r when v(phi1_75)={vdd/2} rise=1 td=48.2n
.meas tran b_p1br when v(phi1b_75)={vdd/2} fall=1 td=48.2n
.meas tran b_refr when v(ref75)={vdd/2} rise=1 td=41.5n
.meas tran b_refdr when v(refd_75)={vdd/2} rise=1 td=41.5n
.meas tran phi2_width_75_ps param='(b_p2f-b_p2r)*1e12'
.meas tran gap_fall_75_ps param='(min(b_p2r,b_p2br)-max(b_p1f,b_p1bf))*1e12'
.meas tran gap_rise_75_ps param='(min(b_p1r,b_p1br)-max(b_p2f,b_p2bf))*1e12'
.meas tran refd_rise_75_ps param='(b_refdr-b_refr)*1e12'
.meas tran phi1_skew_75_ps param='max(abs(b_p1f-b_p1bf),abs(b_p1r-b_p1br))*1e12'
.meas tran phi2_skew_75_ps param='max(abs(b_p2r-b_p2br),abs(b_p2f-b_p2bf))*1e12'

.end
