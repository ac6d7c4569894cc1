* Segloc DAC: full-scale code steps onto the core's varactors and the lane's tune wire
.param rangev=1

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref nc_inbuf nc_inj nc_core ib_dac nc_outbuf segloc_bias
vnc1 nc_inbuf 0 0.6
vnc2 nc_inj 0 0.6
vnc3 nc_core 0 0.6
vnc4 nc_outbuf 0 0.6
xcw_bias ib_dac 0 cparasitic c=5f

* code 0 to 63 at 1 ns, back to 0 at 21 ns, 50 ps edges through 1 kohm
* Each segment lasts 20 ns, so that a slow DAC still settles inside its segment and
* reads as a slow figure rather than none.
vcode code_src 0 pwl(0 0 1n 0 1.05n {vdd} 21n {vdd} 21.05n 0)
rc5 code_src code5 1k
rc4 code_src code4 1k
rc3 code_src code3 1k
rc2 code_src code2 1k
rc1 code_src code1 1k
rc0 code_src code0 1k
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

* The post script reads the two records and prints settle_ns and overshoot_pct.
.control
set wr_singlescale
set wr_vecnames
foreach r 1 0
  alterparam rangev=$r
  reset
  tran 5p 41n 0 10p
  if $r = 1
    wrdata dac_range1.txt v(tune) v(code_src)
  else
    wrdata dac_range0.txt v(tune) v(code_src)
  end
end
.endc
.end
