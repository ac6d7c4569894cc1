* Segloc output buffer: swing, gain and delay into the latch at 8.5 and 10.5 GHz
.param fin=8.5e9

* supply and bias
vdd vdd 0 {vdd}
vbuf vdd vdd_buf 0
iref vdd iref 100u
xbias vdd 0 iref nc_inbuf nc_inj nc_core nc_dac ib_outbuf segloc_bias
vnc1 nc_inbuf 0 0.6
vnc2 nc_inj 0 0.6
vnc3 nc_core 0 0.6
vnc4 nc_dac 0 0.6

* tank stand-in
* A differential sine at vdd with 0.25 V peak a side, below the lowest free-running
* swing at ss_hot. The tank is far stiffer at its own frequency than the buffer's gates,
* so 50 ohm a side stands for it.
vinp srcp 0 dc {vdd} sin({vdd} 0.25 {fin} 0 0 0)
vinn srcn 0 dc {vdd} sin({vdd} 0.25 {fin} 0 0 180)
rsp srcp inp 50
rsn srcn inn 50

* buffer into the latch, 30 fF a side (its input capacitance)
xbuf vdd_buf 0 inp inn outp outn ib_outbuf segloc_outbuf
clatp outp 0 30f
clatn outn 0 30f
xcw_out_p outp 0 cparasitic c=6f
xcw_out_n outn 0 cparasitic c=6f

* trapezoidal, as every bench that measures a phase
.option method=trap

.control
set void = 0
foreach f 8.5e9 10.5e9
  alterparam fin=$f
  reset
  tran 0.5p 3n 0 0.5p
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)

  * last nanosecond, several whole periods
  let win = time gt 2n
  let out_pp = vecmax(vout*win) - vecmin(vout*win)
  let in_pp = vecmax(vin*win) - vecmin(vin*win)
  let gain = 20*log10(out_pp/in_pp)
  let ibuf = mean(i(vbuf)*win)/mean(win)*1000

  * delay from an input rising crossing to the next output rising crossing, interpolated
  * between samples (vector arithmetic, since meas would print extra name = value lines)
  let n = length(time)
  let t_a = time[0,n-2]
  let t_b = time[1,n-1]
  let in_a = vin[0,n-2]
  let in_b = vin[1,n-1]
  let out_a = vout[0,n-2]
  let out_b = vout[1,n-1]
  let in_up = (in_a lt 0)*(in_b ge 0)*(t_a gt 2n)
  let in_cross = t_a - in_a*(t_b - t_a)/(in_b - in_a + 1e-12)
  let tin = vecmin(in_cross*in_up + 1*(1 - in_up))
  let out_up = (out_a lt 0)*(out_b ge 0)*(t_a gt tin)
  let out_cross = t_a - out_a*(t_b - t_a)/(out_b - out_a + 1e-12)
  let tout = vecmin(out_cross*out_up + 1*(1 - out_up))
  let period = 1/$f
  let phase = 360*(tout - tin)/period
  if tin gt 3n
    set void = 1
  end
  if tout gt 3n
    set void = 1
  end
  if $f > 9e9
    set sw_10 = "$&out_pp"
    set g_10 = "$&gain"
    set ph_10 = "$&phase"
    set i_10 = "$&ibuf"
  else
    set sw_8 = "$&out_pp"
    set g_8 = "$&gain"
    set ph_8 = "$&phase"
    set i_8 = "$&ibuf"
  end
end

* gate capacitance on the tank, one side, small signal at the tank's DC level
alter vinp ac 0.5
alter vinn ac -0.5
ac lin 1 10.5e9 10.5e9
let cin = -imag(i(vinp))/(2*pi*10.5e9)*1e15

if $void = 0
  let mv8 = $sw_8*1000
  let mv10 = $sw_10*1000
  echo "swing_mvppd_8g5 = $&mv8"
  echo "swing_mvppd_10g5 = $&mv10"
  echo "gain_db_8g5 = $g_8"
  echo "gain_db_10g5 = $g_10"
  echo "phase_deg_8g5 = $ph_8"
  echo "phase_deg_10g5 = $ph_10"
  echo "outbuf_ma = $i_8"
  echo "gate_cap_ff = $&cin"
else
  echo "a crossing was not found, no figures printed"
end
.endc
.end
