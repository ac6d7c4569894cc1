* Segloc DAC: full-scale and middle code steps onto the core's varactors and the lane's tune wire
.param rangev=1
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 b0=1 b1=1 b2=1 b3=1 b4=1 b5=1

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref nc_inbuf nc_inj nc_core ib_dac nc_outbuf segloc_bias
vnc1 nc_inbuf 0 0.6
vnc2 nc_inj 0 0.6
vnc3 nc_core 0 0.6
vnc4 nc_outbuf 0 0.6
xcw_bias ib_dac 0 cparasitic c=5f

* code a to code b at 1 ns, back to a at 21 ns, 50 ps edges through 1 kohm
* Each segment lasts 20 ns, so that a slow DAC still settles inside its segment and
* reads as a slow figure rather than none. The marker steps with the code.
vc0 c0 0 pwl(0 {vdd*a0} 1n {vdd*a0} 1.05n {vdd*b0} 21n {vdd*b0} 21.05n {vdd*a0})
vc1 c1 0 pwl(0 {vdd*a1} 1n {vdd*a1} 1.05n {vdd*b1} 21n {vdd*b1} 21.05n {vdd*a1})
vc2 c2 0 pwl(0 {vdd*a2} 1n {vdd*a2} 1.05n {vdd*b2} 21n {vdd*b2} 21.05n {vdd*a2})
vc3 c3 0 pwl(0 {vdd*a3} 1n {vdd*a3} 1.05n {vdd*b3} 21n {vdd*b3} 21.05n {vdd*a3})
vc4 c4 0 pwl(0 {vdd*a4} 1n {vdd*a4} 1.05n {vdd*b4} 21n {vdd*b4} 21.05n {vdd*a4})
vc5 c5 0 pwl(0 {vdd*a5} 1n {vdd*a5} 1.05n {vdd*b5} 21n {vdd*b5} 21.05n {vdd*a5})
vcode code_src 0 pwl(0 0 1n 0 1.05n 1 21n 1 21.05n 0)
rc5 c5 code5 1k
rc4 c4 code4 1k
rc3 c3 code3 1k
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
vrange range_src 0 {rangev*vdd}
rrange range_src range 1k

* DAC onto the core's varactors and the lane's 15 fF on tune
* The core's tail is held off (ibias at ground) so that the tank rests at vdd. The varactors
* keep their bias, and a core that started from numerical noise part way through would add
* its second-harmonic ripple on tune to the settling tail.
xdac vdd 0 code5 code4 code3 code2 code1 code0 range tune ib_dac segloc_dac
xcore vdd 0 tank_p tank_n tune range 0 segloc_core
xcoil tank_p tank_n vdd segloc_coil
xcw_tune tune 0 cparasitic c=15f

.save v(tune) v(code_src)

* Each record is one range and one pair of codes: 0 and 63, then three steps of eight codes
* across the row boundaries, where the row and bus switches have the least overdrive at the
* slow corners. The post script reads every record and prints settle_ns and overshoot_pct.
.control
set wr_singlescale
set wr_vecnames
foreach r 1 0
  alterparam rangev=$r
  * codes 0 and 63
  alterparam a0=0
  alterparam a1=0
  alterparam a2=0
  alterparam a3=0
  alterparam a4=0
  alterparam a5=0
  alterparam b0=1
  alterparam b1=1
  alterparam b2=1
  alterparam b3=1
  alterparam b4=1
  alterparam b5=1
  reset
  tran 5p 41n 0 10p
  set record = dac_range{$r}_0_63.txt
  wrdata $record v(tune) v(code_src)
  * codes 12 and 20
  alterparam a0=0
  alterparam a1=0
  alterparam a2=1
  alterparam a3=1
  alterparam a4=0
  alterparam a5=0
  alterparam b0=0
  alterparam b1=0
  alterparam b2=1
  alterparam b3=0
  alterparam b4=1
  alterparam b5=0
  reset
  tran 5p 41n 0 10p
  set record = dac_range{$r}_12_20.txt
  wrdata $record v(tune) v(code_src)
  * codes 20 and 28
  alterparam a0=0
  alterparam a1=0
  alterparam a2=1
  alterparam a3=0
  alterparam a4=1
  alterparam a5=0
  alterparam b0=0
  alterparam b1=0
  alterparam b2=1
  alterparam b3=1
  alterparam b4=1
  alterparam b5=0
  reset
  tran 5p 41n 0 10p
  set record = dac_range{$r}_20_28.txt
  wrdata $record v(tune) v(code_src)
  * codes 28 and 36
  alterparam a0=0
  alterparam a1=0
  alterparam a2=1
  alterparam a3=1
  alterparam a4=1
  alterparam a5=0
  alterparam b0=0
  alterparam b1=0
  alterparam b2=1
  alterparam b3=0
  alterparam b4=0
  alterparam b5=1
  reset
  tran 5p 41n 0 10p
  set record = dac_range{$r}_28_36.txt
  wrdata $record v(tune) v(code_src)
end
.endc
.end
