* Segloc input buffer into the injector gates: gain and phase at 8.5 and 10.5 GHz
.param fref=10.5e9

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref ib_inbuf ib_inj nc_core nc_dac nc_outbuf segloc_bias
vnc1 nc_core 0 0.6
vnc2 nc_dac 0 0.6
vnc3 nc_outbuf 0 0.6

* reference from a 100 ohm differential source, 300 mV peak-to-peak differential at the pins
vrefp srcp 0 dc 0.9 sin(0.9 0.15 {fref})
vrefn srcn 0 dc 0.9 sin(0.9 -0.15 {fref})
rsrcp srcp refp 50
rsrcn srcn refn 50

* buffer and the real injector
xinbuf vdd 0 refp refn injp injn ib_inbuf segloc_inbuf
xinj vdd 0 injp injn tank_p tank_n ib_inj segloc_inj

* The core is left out so that nothing oscillates. The coil with 380 fF on each side
* stands in for the tank; the injector gates barely see it, since the common-source
* drains sit at the low-impedance fold nodes.
xcoil tank_p tank_n vdd segloc_coil
ctank_p tank_p 0 380f
ctank_n tank_n 0 380f

.save v(refp) v(refn) v(injp) v(injn)

.control
set wr_singlescale
foreach f 8.5e9 10.5e9
  alterparam fref=$f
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
