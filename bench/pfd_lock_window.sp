pfd_lock_window: lock_ok against a phase error swept from -0.6 to +0.6 ns in 50 ps steps
.include header.spice
.include cells.spice

.option method=trap

* SOURCES
vdd vdd 0 {vdd}
ven en 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 9.96n 80p 80p 4.92n 10n)
rref refsrc ref_d 500
* each error is held for two cycles and lock_ok is read at the end of the second
vfb fbsrc 0 pwl(0 0
+ 9.360n 0 9.440n {vdd} 14.360n {vdd} 14.440n 0
+ 19.360n 0 19.440n {vdd} 24.360n {vdd} 24.440n 0
+ 29.410n 0 29.490n {vdd} 34.410n {vdd} 34.490n 0
+ 39.410n 0 39.490n {vdd} 44.410n {vdd} 44.490n 0
+ 49.460n 0 49.540n {vdd} 54.460n {vdd} 54.540n 0
+ 59.460n 0 59.540n {vdd} 64.460n {vdd} 64.540n 0
+ 69.510n 0 69.590n {vdd} 74.510n {vdd} 74.590n 0
+ 79.510n 0 79.590n {vdd} 84.510n {vdd} 84.590n 0
+ 89.560n 0 89.640n {vdd} 94.560n {vdd} 94.640n 0
+ 99.560n 0 99.640n {vdd} 104.560n {vdd} 104.640n 0
+ 109.610n 0 109.690n {vdd} 114.610n {vdd} 114.690n 0
+ 119.610n 0 119.690n {vdd} 124.610n {vdd} 124.690n 0
+ 129.660n 0 129.740n {vdd} 134.660n {vdd} 134.740n 0
+ 139.660n 0 139.740n {vdd} 144.660n {vdd} 144.740n 0
+ 149.710n 0 149.790n {vdd} 154.710n {vdd} 154.790n 0
+ 159.710n 0 159.790n {vdd} 164.710n {vdd} 164.790n 0
+ 169.760n 0 169.840n {vdd} 174.760n {vdd} 174.840n 0
+ 179.760n 0 179.840n {vdd} 184.760n {vdd} 184.840n 0
+ 189.810n 0 189.890n {vdd} 194.810n {vdd} 194.890n 0
+ 199.810n 0 199.890n {vdd} 204.810n {vdd} 204.890n 0
+ 209.860n 0 209.940n {vdd} 214.860n {vdd} 214.940n 0
+ 219.860n 0 219.940n {vdd} 224.860n {vdd} 224.940n 0
+ 229.910n 0 229.990n {vdd} 234.910n {vdd} 234.990n 0
+ 239.910n 0 239.990n {vdd} 244.910n {vdd} 244.990n 0
+ 249.960n 0 250.040n {vdd} 254.960n {vdd} 255.040n 0
+ 259.960n 0 260.040n {vdd} 264.960n {vdd} 265.040n 0
+ 270.010n 0 270.090n {vdd} 275.010n {vdd} 275.090n 0
+ 280.010n 0 280.090n {vdd} 285.010n {vdd} 285.090n 0
+ 290.060n 0 290.140n {vdd} 295.060n {vdd} 295.140n 0
+ 300.060n 0 300.140n {vdd} 305.060n {vdd} 305.140n 0
+ 310.110n 0 310.190n {vdd} 315.110n {vdd} 315.190n 0
+ 320.110n 0 320.190n {vdd} 325.110n {vdd} 325.190n 0
+ 330.160n 0 330.240n {vdd} 335.160n {vdd} 335.240n 0
+ 340.160n 0 340.240n {vdd} 345.160n {vdd} 345.240n 0
+ 350.210n 0 350.290n {vdd} 355.210n {vdd} 355.290n 0
+ 360.210n 0 360.290n {vdd} 365.210n {vdd} 365.290n 0
+ 370.260n 0 370.340n {vdd} 375.260n {vdd} 375.340n 0
+ 380.260n 0 380.340n {vdd} 385.260n {vdd} 385.340n 0
+ 390.310n 0 390.390n {vdd} 395.310n {vdd} 395.390n 0
+ 400.310n 0 400.390n {vdd} 405.310n {vdd} 405.390n 0
+ 410.360n 0 410.440n {vdd} 415.360n {vdd} 415.440n 0
+ 420.360n 0 420.440n {vdd} 425.360n {vdd} 425.440n 0
+ 430.410n 0 430.490n {vdd} 435.410n {vdd} 435.490n 0
+ 440.410n 0 440.490n {vdd} 445.410n {vdd} 445.490n 0
+ 450.460n 0 450.540n {vdd} 455.460n {vdd} 455.540n 0
+ 460.460n 0 460.540n {vdd} 465.460n {vdd} 465.540n 0
+ 470.510n 0 470.590n {vdd} 475.510n {vdd} 475.590n 0
+ 480.510n 0 480.590n {vdd} 485.510n {vdd} 485.590n 0
+ 490.560n 0 490.640n {vdd} 495.560n {vdd} 495.640n 0
+ 500.560n 0 500.640n {vdd} 505.560n {vdd} 505.640n 0
+ )
rfb fbsrc fb 500

* DEVICE UNDER TEST
xpfd ref_d fb en up upb dn dnb lock_ok vdd 0 pfd
xc_up up 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc_upb upb 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc_dn dn 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc_dnb dnb 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc_lock lock_ok 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1

.tran 5p 510n

* LOCK_OK PER ERROR
.meas tran v_m600 find v(lock_ok) at=29.7n
.meas tran lock_at_m600ps param='v_m600 > vdd/2 ? 1 : 0'
.meas tran v_m550 find v(lock_ok) at=49.7n
.meas tran lock_at_m550ps param='v_m550 > vdd/2 ? 1 : 0'
.meas tran v_m500 find v(lock_ok) at=69.7n
.meas tran lock_at_m500ps param='v_m500 > vdd/2 ? 1 : 0'
.meas tran v_m450 find v(lock_ok) at=89.7n
.meas tran lock_at_m450ps param='v_m450 > vdd/2 ? 1 : 0'
.meas tran v_m400 find v(lock_ok) at=109.7n
.meas tran lock_at_m400ps param='v_m400 > vdd/2 ? 1 : 0'
.meas tran v_m350 find v(lock_ok) at=129.7n
.meas tran lock_at_m350ps param='v_m350 > vdd/2 ? 1 : 0'
.meas tran v_m300 find v(lock_ok) at=149.7n
.meas tran lock_at_m300ps param='v_m300 > vdd/2 ? 1 : 0'
.meas tran v_m250 find v(lock_ok) at=169.7n
.meas tran lock_at_m250ps param='v_m250 > vdd/2 ? 1 : 0'
.meas tran v_m200 find v(lock_ok) at=189.7n
.meas tran lock_at_m200ps param='v_m200 > vdd/2 ? 1 : 0'
.meas tran v_m150 find v(lock_ok) at=209.7n
.meas tran lock_at_m150ps param='v_m150 > vdd/2 ? 1 : 0'
.meas tran v_m100 find v(lock_ok) at=229.7n
.meas tran lock_at_m100ps param='v_m100 > vdd/2 ? 1 : 0'
.meas tran v_m50 find v(lock_ok) at=249.7n
.meas tran lock_at_m50ps param='v_m50 > vdd/2 ? 1 : 0'
.meas tran v_p0 find v(lock_ok) at=269.7n
.meas tran lock_at_p0ps param='v_p0 > vdd/2 ? 1 : 0'
.meas tran v_p50 find v(lock_ok) at=289.7n
.meas tran lock_at_p50ps param='v_p50 > vdd/2 ? 1 : 0'
.meas tran v_p100 find v(lock_ok) at=309.7n
.meas tran lock_at_p100ps param='v_p100 > vdd/2 ? 1 : 0'
.meas tran v_p150 find v(lock_ok) at=329.7n
.meas tran lock_at_p150ps param='v_p150 > vdd/2 ? 1 : 0'
.meas tran v_p200 find v(lock_ok) at=349.7n
.meas tran lock_at_p200ps param='v_p200 > vdd/2 ? 1 : 0'
.meas tran v_p250 find v(lock_ok) at=369.7n
.meas tran lock_at_p250ps param='v_p250 > vdd/2 ? 1 : 0'
.meas tran v_p300 find v(lock_ok) at=389.7n
.meas tran lock_at_p300ps param='v_p300 > vdd/2 ? 1 : 0'
.meas tran v_p350 find v(lock_ok) at=409.7n
.meas tran lock_at_p350ps param='v_p350 > vdd/2 ? 1 : 0'
.meas tran v_p400 find v(lock_ok) at=429.7n
.meas tran lock_at_p400ps param='v_p400 > vdd/2 ? 1 : 0'
.meas tran v_p450 find v(lock_ok) at=449.7n
.meas tran lock_at_p450ps param='v_p450 > vdd/2 ? 1 : 0'
.meas tran v_p500 find v(lock_ok) at=469.7n
.meas tran lock_at_p500ps param='v_p500 > vdd/2 ? 1 : 0'
.meas tran v_p550 find v(lock_ok) at=489.7n
.meas tran lock_at_p550ps param='v_p550 > vdd/2 ? 1 : 0'
.meas tran v_p600 find v(lock_ok) at=509.7n
.meas tran lock_at_p600ps param='v_p600 > vdd/2 ? 1 : 0'
.end
