* Segloc input buffer into the injector gates: gain and phase at 8.5 and 10.5 GHz
.param fref=10.5e9 rangev=0

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref ib_inbuf ib_inj ib_core nc_dac ib_outbuf segloc_bias
vnc nc_dac 0 0.6

* reference from a 100 ohm differential source, 600 mV peak-to-peak differential at the pins, 20 ps edges
vrefp srcp 0 pulse(0.6 1.2 0 20p 20p {0.5/fref-20p} {1/fref})
vrefn srcn 0 pulse(1.2 0.6 0 20p 20p {0.5/fref-20p} {1/fref})
rsrcp srcp refp 50
rsrcn srcn refn 50

* buffer and the real injector
xinbuf vdd 0 refp refn injp injn ib_inbuf segloc_inbuf
xinj vdd 0 injp injn tank_p tank_n ib_inj segloc_inj

* the tank as in the lane, locked to the reference at the range centre
xcoil tank_p tank_n vdd segloc_coil
xcore vdd 0 tank_p tank_n tune range ib_core segloc_core
xoutbuf vdd 0 tank_p tank_n outp outn ib_outbuf segloc_outbuf
xcw_inj_p injp 0 cparasitic c=8f
xcw_inj_n injn 0 cparasitic c=8f
xcw_tank_p tank_p 0 cparasitic c=12f
xcw_tank_n tank_n 0 cparasitic c=12f
xcw_out_p outp 0 cparasitic c=6f
xcw_out_n outn 0 cparasitic c=6f
clatch_p outp 0 30f
clatch_n outn 0 30f
vrange range_src 0 {rangev*vdd}
rrange range_src range 1k
vtune tune_src 0 0.35
rtune tune_src tune 1k

.option method=trap

.save v(refp) v(refn) v(injp) v(injn)

.control
set wr_singlescale
foreach f 8.5e9 10.5e9
  alterparam fref=$f
  if $f = 8.5e9
    alterparam rangev=1
  else
    alterparam rangev=0
  end
  reset
  tran 1p 6n 0 1p

  * fundamentals over the last 20 cycles
  let fr = $f
  let tb = 6n
  let ta = tb - 20/fr
  let wt = 2*pi*fr*time
  let vin = v(refp) - v(refn)
  let vout = v(injp) - v(injn)
  let inwin = (time ge ta)*(time le tb)
  let ic = integ(vin*cos(wt)*inwin)
  let is = integ(vin*sin(wt)*inwin)
  let oc = integ(vout*cos(wt)*inwin)
  let os = integ(vout*sin(wt)*inwin)
  let last = length(time) - 1
  let ic = ic[last]
  let is = is[last]
  let oc = oc[last]
  let os = os[last]
  let gain = 20*log10(sqrt(oc^2 + os^2)/sqrt(ic^2 + is^2 + 1e-40))

  * Phase is the delay from the pins to the gates at this frequency, so it comes out
  * positive and may run past 180 deg.
  let zin = ic - j(is)
  let zout = oc - j(os)
  let lag = (ph(zin) - ph(zout))*180/pi
  let lag = lag - 360*floor(lag/360)
  if $f = 8.5e9
    echo "gain_db_8g5 = $&gain"
    echo "phase_deg_8g5 = $&lag"
  else
    echo "gain_db_10g5 = $&gain"
    echo "phase_deg_10g5 = $&lag"
  end
end
.endc
.end
