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

* tank started near its free-running swing (0.45 to 0.55 V a side), released after the
* operating point, so that 15 cycles settle it
.ic v(tank_p)={vdd+0.4} v(tank_n)={vdd-0.4}

* Trapezoidal integration, since gear shifts an oscillator's f0 by (w h)^2 / 3.
.option method=trap
.save v(tank_p) v(tank_n) v(tune) v(vdd)

.control
let lowest = 10
op
let supplyv = v(vdd)
set supply = "$&supplyv"

* The follower's gate steps over the DAC's taps, so tune runs from the sink's floor to above
* code 63, and tune is taken as its mean over the window, ripple and all.
foreach r 0 1
  foreach g 0.2 0.28 0.36 0.44 0.52 0.6 0.68 0.76 0.86 1.0
    let level = $g*$supply
    set gatevalue = "$&level"
    alterparam rangev=$r
    alterparam gatev=$gatevalue
    reset
    tran 1p 6n 0 1p
    let vd = v(tank_p) - v(tank_n)
    meas tran first when vd=0 rise=15
    meas tran last when vd=0 rise=40
    meas tran amp max vd from=4n to=6n
    meas tran tunemean avg v(tune) from=2n to=6n
    let f0 = 25/(last - first)
    echo "f0_point $r $&tunemean $&f0 $&amp"
    if amp < lowest
      let lowest = amp
    end
  end
end
let amplitude_min_v = lowest
print amplitude_min_v
.endc
.end
