* Segloc DAC: full-scale code steps onto the core's varactors, overshoot and settling
.param rangev=1

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref nc_inbuf nc_inj nc_core ib_dac nc_outbuf segloc_bias
vnc1 nc_inbuf 0 0.6
vnc2 nc_inj 0 0.6
vnc3 nc_core 0 0.6
vnc4 nc_outbuf 0 0.6

* code 0 to 63 at 1 ns, back to 0 at 11 ns, 50 ps edges through 1 kohm
vcode code_src 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0)
rc5 code_src code5 1k
rc4 code_src code4 1k
rc3 code_src code3 1k
rc2 code_src code2 1k
rc1 code_src code1 1k
rc0 code_src code0 1k
vrange range_src 0 {rangev*vdd}
rrange range_src range 1k

* DAC onto the core's varactors
* The core's tail is held off (ibias at ground) so that the tank rests at vdd. The varactors
* keep their bias, and a core that started from numerical noise part way through would add
* its second-harmonic ripple on tune to the settling tail.
xdac vdd 0 code5 code4 code3 code2 code1 code0 range tune ib_dac segloc_dac
xcore vdd 0 tank_p tank_n tune range 0 segloc_core
xcoil tank_p tank_n vdd segloc_coil

.control
set worst_os = 0
set worst_settle = 0
foreach r 1 0
  alterparam rangev=$r
  reset
  tran 2p 21n 0 10p
  let vt = v(tune)

  * final values from the last nanosecond of each segment
  let win_hi = (time gt 10n) * (time lt 11n)
  let win_lo = (time gt 20n) * (time lt 21n)
  let final_hi = mean(vt*win_hi)/mean(win_hi)
  let final_lo = mean(vt*win_lo)/mean(win_lo)
  let span = final_hi - final_lo
  let band = 0.2*span/63

  * overshoot beyond the final value, both directions
  let seg_up = (time gt 1n) * (time lt 11n)
  let seg_down = (time gt 11n)
  let peak = vecmax(vt*seg_up)
  let dip = vecmin(vt + 10*(1 - seg_down))
  let os_up = 100*(peak - final_hi)/span
  let os_down = 100*(final_lo - dip)/span
  let os = max(0, max(os_up, os_down))

  * last time outside 0.2 LSB of the final value
  let out_up = seg_up * (abs(vt - final_hi) gt band)
  let out_down = seg_down * (abs(vt - final_lo) gt band)
  let settle_up = (vecmax(time*out_up) - 1n)*1e9
  let settle_down = (vecmax(time*out_down) - 11n)*1e9
  let settle = max(settle_up, settle_down)
  echo "range $r: span $&span V, overshoot up $&os_up % down $&os_down %, settling up $&settle_up ns down $&settle_down ns"

  if os > $worst_os
    set worst_os = "$&os"
  end
  if settle > $worst_settle
    set worst_settle = "$&settle"
  end
end
echo "overshoot_pct = $worst_os"
echo "settle_ns = $worst_settle"
.endc
.end
