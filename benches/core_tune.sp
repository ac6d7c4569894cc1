* Segloc core free-running f0 against tune, both ranges, injection off
.param gatev=0.6 rangev=0

vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref ib_inbuf ib_inj ib_core ib_dac ib_outbuf segloc_bias

* reference held at DC behind its 100 ohm source
vrefp srcp 0 0.9
vrefn srcn 0 0.9
rsp srcp refp 50
rsn srcn refn 50
xinbuf vdd 0 refp refn inj_p inj_n ib_inbuf segloc_inbuf
xinj vdd 0 inj_p inj_n tank_p tank_n ib_inj segloc_inj
xcw_inj_p inj_p 0 cparasitic c=8f
xcw_inj_n inj_n 0 cparasitic c=8f

* core with its coil, output buffer and the lane's wire loads
xcoil tank_p tank_n vdd segloc_coil
xcore vdd 0 tank_p tank_n tune range ib_core segloc_core
xoutbuf vdd 0 tank_p tank_n outp outn ib_outbuf segloc_outbuf
xcw_p tank_p 0 cparasitic c=12f
xcw_n tank_n 0 cparasitic c=12f
xcw_out_p outp 0 cparasitic c=6f
xcw_out_n outn 0 cparasitic c=6f
clatch_p outp 0 30f
clatch_n outn 0 30f

* tune from the DAC's own follower and sink, its gate behind the two selection switches
xdacout vdd 0 gate tune ib_dac segloc_dac_output
vgate gate_src 0 {gatev}
rgate gate_src gate 4k
vrange range_src 0 {rangev*vdd}
rrange range_src range 1k

* A 0.1 V kick a side, released after the operating point, starts the tank within about
* 2 ns. A kick near the full swing (0.4 V) charged the off bank's capacitors and moved f0
* for more than 10 ns while they discharged through the bank's 27 kohm.
.ic v(tank_p)={vdd+0.1} v(tank_n)={vdd-0.1}

* Trapezoidal integration, since gear shifts an oscillator's f0 by (w h)^2 / 3.
.option method=trap
.save v(tank_p) v(tank_n) v(refp) v(refn) v(outp) v(outn) v(tune) v(vdd)
.save @n.xinj.xm3.nsg13_lv_nmos[ids] @n.xinj.xm4.nsg13_lv_nmos[ids]
.save @n.xcore.xm1.nsg13_lv_nmos[ids] @n.xcore.xm2.nsg13_lv_nmos[ids]

.control
set wr_singlescale
let lowest = 10
op
let supplyv = v(vdd)
set supply = "$&supplyv"

* The follower's gate steps over the DAC's taps, so tune runs from the sink's floor to above
* code 63, and tune is taken as its mean over the window, ripple and all. The locked bench
* takes its free-running runs from these, so its gate levels are among them. Each run's
* last 5 ns are its f0 window.
foreach r 0 1
  set point = 0
  foreach g 0.2 0.27 0.4 0.525 0.68 0.76 0.86 1.0
    let level = $g*$supply
    set gatevalue = "$&level"
    alterparam rangev=$r
    alterparam gatev=$gatevalue
    reset
    tran 1p 7n 0 1p
    let vd = v(tank_p) - v(tank_n)
    meas tran first when vd=0 rise=20
    meas tran last when vd=0 rise=45
    meas tran amp max vd from=4n to=7n
    meas tran tunemean avg v(tune) from=2n to=7n
    let f0 = 25/(last - first)
    echo "f0_point $r $point $g $&tunemean $&f0 $&amp"
    let iinj = @n.xinj.xm4.nsg13_lv_nmos[ids] - @n.xinj.xm3.nsg13_lv_nmos[ids]
    let iosc = @n.xcore.xm1.nsg13_lv_nmos[ids] - @n.xcore.xm2.nsg13_lv_nmos[ids]
    wrdata free$r$point v(refp) v(refn) v(tank_p) v(tank_n) iinj iosc v(outp) v(outn) v(tune)
    if amp < lowest
      let lowest = amp
    end
    let next = $point + 1
    set point = "$&next"
  end
end
let amplitude_min_v = lowest
print amplitude_min_v
.endc
.end
