* Segloc core, injector and input buffer locked together: waveforms for Iinj/Iosc, locking range, amplitude
.param rangev=0 tunev=0.35 fref=10.5e9 refamp=0

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref ib_inbuf ib_inj ib_core nc_dac ib_outbuf segloc_bias
vnc nc_dac 0 0.6

* reference from a 100 ohm differential source, 20 ps edges
* Each side swings refamp open circuit, so refamp=0.3 gives the pins' 600 mV
* peak-to-peak differential minimum across the 100 ohm termination. refamp=0 holds it at DC.
vrefp srcp 0 pulse({0.9-refamp} {0.9+refamp} 0 20p 20p {0.5/fref-20p} {1/fref})
vrefn srcn 0 pulse({0.9+refamp} {0.9-refamp} 0 20p 20p {0.5/fref-20p} {1/fref})
rsrcp srcp refp 50
rsrcn srcn refn 50

* lane blocks with the lane's wire loads
xinbuf vdd 0 refp refn inj_p inj_n ib_inbuf segloc_inbuf
xinj vdd 0 inj_p inj_n tank_p tank_n ib_inj segloc_inj
xcore vdd 0 tank_p tank_n tune range ib_core segloc_core
xcoil tank_p tank_n vdd segloc_coil
xoutbuf vdd 0 tank_p tank_n outp outn ib_outbuf segloc_outbuf
xcw_inj_p inj_p 0 cparasitic c=8f
xcw_inj_n inj_n 0 cparasitic c=8f
xcw_tank_p tank_p 0 cparasitic c=12f
xcw_tank_n tank_n 0 cparasitic c=12f
xcw_tune tune 0 cparasitic c=15f
xcw_out_p outp 0 cparasitic c=6f
xcw_out_n outn 0 cparasitic c=6f

* latch inputs
clatch_p outp 0 30f
clatch_n outn 0 30f

* static pins through 1 kohm, about the follower's output resistance
vrange range_src 0 {rangev*vdd}
rrange range_src range 1k
vtune tune_src 0 {tunev}
rtune tune_src tune 1k

* tank started near its free-running swing, released after the operating point
.ic v(tank_p)={vdd+0.4} v(tank_n)={vdd-0.4}

* Trapezoidal integration, since gear shifts an oscillator's f0 by (w h)^2 / 3. At 1 ps,
* halving the step moved f0 by 0.004 fL at tt in the 10.5 GHz range.
.option method=trap
.save v(tank_p) v(tank_n) v(refp) v(refn) v(outp) v(outn)
.save @n.xinj.xm3.nsg13_lv_nmos[ids] @n.xinj.xm4.nsg13_lv_nmos[ids]
.save @n.xcore.xm1.nsg13_lv_nmos[ids] @n.xcore.xm2.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set detune = 0.012
set reflevel = 0.3

* Each range runs at three tunes, 0.35 V first. At each tune the free-running f0 comes
* first, and the locked runs follow: at fref = f0 (1 - detune), f0 (1 + detune) and f0 at
* 0.35 V (0.15 to 0.3 fL apart over the corners), and at fref = f0 alone at the others,
* for the shift of the locked tank's f0 with tune. The f0 here only places fref; the
* figures come from the waveforms.
foreach r 1 0
  alterparam rangev=$r
  set point = 0
  foreach t 0.35 0.12 0.65
    alterparam tunev=$t
    alterparam refamp=0
    alterparam fref=10e9
    reset
    tran 1p 9n 0 1p
    let vd = v(tank_p) - v(tank_n)
    meas tran tfirst when vd=0 rise=25
    meas tran tlast when vd=0 rise=65
    let f0 = 40/(tlast - tfirst)
    set f0value = $&f0
    echo "free_point $r $t $&f0"
    let iinj = @n.xinj.xm4.nsg13_lv_nmos[ids] - @n.xinj.xm3.nsg13_lv_nmos[ids]
    let iosc = @n.xcore.xm1.nsg13_lv_nmos[ids] - @n.xcore.xm2.nsg13_lv_nmos[ids]
    wrdata free$r$point v(refp) v(refn) v(tank_p) v(tank_n) iinj iosc v(outp) v(outn)

    if $point = 0
      set sides = ( 0 1 2 )
    else
      set sides = ( 2 )
    end
    foreach side $sides
      let fr = $f0value
      if $side = 0
        let fr = $f0value*(1 - $detune)
      end
      if $side = 1
        let fr = $f0value*(1 + $detune)
      end
      set frvalue = $&fr
      alterparam fref=$frvalue
      alterparam refamp=$reflevel
      reset
      tran 1p 12n 0 1p
      let iinj = @n.xinj.xm4.nsg13_lv_nmos[ids] - @n.xinj.xm3.nsg13_lv_nmos[ids]
      let iosc = @n.xcore.xm1.nsg13_lv_nmos[ids] - @n.xcore.xm2.nsg13_lv_nmos[ids]
      echo "locked_point $r $t $side $frvalue"
      wrdata lock$r$point$side v(refp) v(refn) v(tank_p) v(tank_n) iinj iosc v(outp) v(outn)
    end
    let next = $point + 1
    set point = "$&next"
  end
end
.endc
.end
