* Segloc free-running start-up with injection off, codes 0 and 63, both ranges
.include ../cells/segloc_lane.spice
.param codev=0 rangev=0

vdd vdd 0 {vdd}
iref vdd iref 100u

* reference held at DC, 100 ohm differential source
vrefp srcp 0 0.9
vrefn srcn 0 0.9
rsp srcp refp 50
rsn srcn refn 50

* static code and range pins through 1 kohm
vc5 c5 0 {codev*vdd}
vc4 c4 0 {codev*vdd}
vc3 c3 0 {codev*vdd}
vc2 c2 0 {codev*vdd}
vc1 c1 0 {codev*vdd}
vc0 c0 0 {codev*vdd}
vrg rg 0 {rangev*vdd}
rc5 c5 code5 1k
rc4 c4 code4 1k
rc3 c3 code3 1k
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
rrg rg range 1k

xlane vdd 0 refp refn outp outn code5 code4 code3 code2 code1 code0 range iref segloc_lane
clatch_p outp 0 30f
clatch_n outn 0 30f

* 1 mV kick: 25 uA for 10 ps into about 250 fF of differential tank capacitance
ikick xlane.tank_n xlane.tank_p pulse(0 25u 0.1n 1p 1p 10p 1)

* Trapezoidal integration, since gear damps the tank.
.option method=trap
.save v(xlane.tank_p) v(xlane.tank_n)

.control
let worst_time = 0
let worst_amp = 10
foreach r 0 1
  foreach c 0 1
    alterparam rangev=$r
    alterparam codev=$c
    reset
    tran 2p 15n 0 2p
    let vd = v(xlane.tank_p) - v(xlane.tank_n)
    meas tran kick max vd from=0.1n to=0.2n
    meas tran afinal max vd from=12n to=15n
    let threshold = 0.9*afinal
    meas tran t90 when vd=$&threshold cross=1

    * A core that never starts ends near its kick, and its t90 would fall on the kick
    * itself, so it reads as 1 us instead.
    if afinal < 100*kick
      let t90 = 1u
    end
    echo "range $r code $c kick $&kick final $&afinal t90 $&t90"
    if t90 > worst_time
      let worst_time = t90
    end
    if afinal < worst_amp
      let worst_amp = afinal
    end
  end
end
let time_ns = worst_time*1e9
let amplitude_mv = worst_amp*1e3
print time_ns amplitude_mv
.endc
.end
