* Segloc drawn core free-running with its coil, both ranges
.include ../cells/segloc_coil.spice
.param rangev=0

vdd vdd 0 {vdd}
ibias vdd ibias 50u

* tank with the coil's centre tap at vdd
xcoil tank_p tank_n vdd segloc_coil
xcore vdd 0 tank_p tank_n tune range ibias segloc_core

* static tune at the range centre and range through 1 kohm
vtune tune_src 0 0.35
rtune tune_src tune 1k
vrange range_src 0 {rangev*vdd}
rrange range_src range 1k

* 1 mV kick: 25 uA for 10 ps into about 250 fF of differential tank capacitance
ikick tank_n tank_p pulse(0 25u 0.1n 1p 1p 10p 1)

.control
set wr_singlescale
let lowest = 10
foreach r 1 0
  alterparam rangev=$r
  reset
  tran 1p 12n 0 1p
  let vd = v(tank_p) - v(tank_n)
  meas tran first when vd=0 rise=40
  meas tran last when vd=0 rise=80
  meas tran amp max vd from=10n to=12n
  let f0 = 40/(last - first)
  if $r = 1
    let f0_8g5_ghz = f0/1e9
  else
    let f0_10g5_ghz = f0/1e9
  end
  if amp < lowest
    let lowest = amp
  end
end
let amplitude_mv = lowest*1e3
print amplitude_mv f0_8g5_ghz f0_10g5_ghz
.endc
.end
