* Segloc drawn core free-running with its coil, both ranges
.include ../cells/segloc_coil.spice
.param rangev=1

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
save tank_p tank_n

* 8.5 GHz range, bank on
tran 1p 5.5n 0 1p
let vd = v(tank_p) - v(tank_n)
let first = 0
let last = 0
meas tran first when vd=0 rise=1 td=3.5n
meas tran last when vd=0 rise=16 td=3.5n
meas tran amp max vd from=4.5n to=5.5n
if last > first
  let f0 = 15/(last - first)/1e9
  echo "f0_8g5_ghz = $&f0"
end
set amp_8g5 = "$&amp"

* 10.5 GHz range, bank off
alterparam rangev=0
reset
tran 1p 5.5n 0 1p
let vd = v(tank_p) - v(tank_n)
let first = 0
let last = 0
meas tran first when vd=0 rise=1 td=3.5n
meas tran last when vd=0 rise=16 td=3.5n
meas tran amp max vd from=4.5n to=5.5n
if last > first
  let f0 = 15/(last - first)/1e9
  echo "f0_10g5_ghz = $&f0"
end
let lowest = amp
if $amp_8g5 < amp
  let lowest = $amp_8g5
end
let amplitude_mv = 1e3*lowest
print amplitude_mv
.endc
.end
