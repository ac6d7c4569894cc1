* Segloc DAC: full-scale and middle code steps onto the core's varactors and the lane's tune wire
.param rangev=1
.param codea=0 codeb=63

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref nc_inbuf nc_inj nc_core ib_dac nc_outbuf segloc_bias
vnc1 nc_inbuf 0 0.6
vnc2 nc_inj 0 0.6
vnc3 nc_core 0 0.6
vnc4 nc_outbuf 0 0.6
xcw_bias ib_dac 0 cparasitic c=5f

* codea to codeb at 1 ns, back to codea at 21 ns, 50 ps edges through 1 kohm, each pin its code's bit
* Each segment lasts 20 ns, so that a slow DAC still settles inside its segment and
* reads as a slow figure rather than none. The marker steps with the code.
vc0 c0 0 pwl(0 {vdd*(floor(codea/1)%2)} 1n {vdd*(floor(codea/1)%2)} 1.05n {vdd*(floor(codeb/1)%2)} 21n {vdd*(floor(codeb/1)%2)} 21.05n {vdd*(floor(codea/1)%2)})
vc1 c1 0 pwl(0 {vdd*(floor(codea/2)%2)} 1n {vdd*(floor(codea/2)%2)} 1.05n {vdd*(floor(codeb/2)%2)} 21n {vdd*(floor(codeb/2)%2)} 21.05n {vdd*(floor(codea/2)%2)})
vc2 c2 0 pwl(0 {vdd*(floor(codea/4)%2)} 1n {vdd*(floor(codea/4)%2)} 1.05n {vdd*(floor(codeb/4)%2)} 21n {vdd*(floor(codeb/4)%2)} 21.05n {vdd*(floor(codea/4)%2)})
vc3 c3 0 pwl(0 {vdd*(floor(codea/8)%2)} 1n {vdd*(floor(codea/8)%2)} 1.05n {vdd*(floor(codeb/8)%2)} 21n {vdd*(floor(codeb/8)%2)} 21.05n {vdd*(floor(codea/8)%2)})
vc4 c4 0 pwl(0 {vdd*(floor(codea/16)%2)} 1n {vdd*(floor(codea/16)%2)} 1.05n {vdd*(floor(codeb/16)%2)} 21n {vdd*(floor(codeb/16)%2)} 21.05n {vdd*(floor(codea/16)%2)})
vc5 c5 0 pwl(0 {vdd*(floor(codea/32)%2)} 1n {vdd*(floor(codea/32)%2)} 1.05n {vdd*(floor(codeb/32)%2)} 21n {vdd*(floor(codeb/32)%2)} 21.05n {vdd*(floor(codea/32)%2)})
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
xdac vdd 0 code5 code4 code3 code2 code1 code0 range gate ib_dac segloc_dac
xdacout vdd 0 gate tune ib_dac segloc_dac_output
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
  alterparam codea=0
  alterparam codeb=63
  reset
  tran 5p 41n 0 10p
  set record = dac_range{$r}_0_63.txt
  wrdata $record v(tune) v(code_src)
  alterparam codea=12
  alterparam codeb=20
  reset
  tran 5p 41n 0 10p
  set record = dac_range{$r}_12_20.txt
  wrdata $record v(tune) v(code_src)
  alterparam codea=20
  alterparam codeb=28
  reset
  tran 5p 41n 0 10p
  set record = dac_range{$r}_20_28.txt
  wrdata $record v(tune) v(code_src)
  alterparam codea=28
  alterparam codeb=36
  reset
  tran 5p 41n 0 10p
  set record = dac_range{$r}_28_36.txt
  wrdata $record v(tune) v(code_src)
end
.endc
.end
