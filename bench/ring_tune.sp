ring tuning curves over band code and vctrl

.include header.spice
.include cells.spice

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias ibias 0 10u
vctl vctrl_src 0 dc 0.9 ac 1
rctl vctrl_src vctrl 1k

* BAND BITS
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
rb0 b0_src band0 1k
rb1 b1_src band1 1k
rb2 b2_src band2 1k
rb3 b3_src band3 1k

xring vctrl band0 band1 band2 band3 p0 p90 p180 p270 ibias vdd 0 ring

* PHASE LOADS
* The buffers have their own supply, so i(vsup) is the ring alone.
vbuf vddb 0 {vdd}
xbuf0 p0 clk0 vddb 0 buffer
xbuf1 p90 clk1 vddb 0 buffer
xbuf2 p180 clk2 vddb 0 buffer
xbuf3 p270 clk3 vddb 0 buffer
xload0 clk0 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 m=1
xload1 clk1 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 m=1
xload2 clk2 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 m=1
xload3 clk3 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 m=1

* The ring is kicked out of its symmetric operating point.
.ic v(p0)=1 v(p180)=0

.option method=trap
.control
let supply = @vsup[dc]

* Every band at vmid for the trim table, and the whole control range on codes 0, 8, 9 and 15.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let bit0 = c - 2*floor(c/2)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit3 = floor(c/8)
  let level0 = supply*bit0
  let level1 = supply*bit1
  let level2 = supply*bit2
  let level3 = supply*bit3
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3

  set sweep = ( 900 )
  if (c = 0) | (c = 8) | (c = 9) | (c = 15)
    set sweep = ( 500 600 800 900 1000 1200 1300 1800 )
  end

  foreach mv $sweep
    let volts = $mv/1000
    alter vctl dc = $&volts
    tran 15p 80n 0 15p
    meas tran tstart when v(p0)=v(p180) rise=1 td=30n
    meas tran tstop when v(p0)=v(p180) rise=11 td=30n
    meas tran swing max v(p0) from=30n to=80n
    meas tran floor min v(p0) from=30n to=80n
    let freq = 10/(tstop - tstart)/1e6
    let amplitude = swing - floor
    if amplitude < 0.3
      echo ERROR: ring static at code $code and vctrl $mv mV
    end
    echo f_c{$code}_v{$mv} = $&freq

    if $mv = 900
      meas tran tquad when v(p90)=v(p270) rise=1 td=tstart
      let lag = (tquad - tstart)*freq*1e6*360
      echo p90_lag_c{$code}_v900_deg = $&lag
    end

    if $code = 9
      if $mv = 900
        meas tran isupply avg i(vsup) from=30n to=80n
        let current = -isupply*1e3
        let power = current*supply
        echo ring_idd_c9_v900_ma = $&current
        echo ring_power_c9_v900_mw = $&power
      end
      if $mv = 800
        set f800 = $&freq
      end
      if $mv = 1000
        let kvco = (freq - $f800)/0.2
        echo kvco_c9 = $&kvco
      end
    end
  end
end

* TUNING PATH
* Small-signal response from vctrl to the DAC reference, code 9 at vmid, with the ring at its DC point.
alter vb0 dc = $&supply
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $&supply
alter vctl dc = 0.9
ac dec 20 1e5 1e10
let gain = abs(v(xring.vref_p)/v(vctrl))
let corner = gain[0]/sqrt(2)
meas ac pole when gain=$&corner fall=1
let load = imag(-i(vctl)/v(vctrl))/(2*pi*frequency)
meas ac cin find load at=1e6
let pole_mhz = pole/1e6
let load_ff = cin*1e15
echo tuning_pole_c9_mhz = $&pole_mhz
echo vctrl_load_ff = $&load_ff
.endc

.end
