* Segloc core, injector and input buffer locked together: waveforms for Iinj/Iosc, locking range, amplitude
.param rangev=0 gatev=0.63 fref=10.5e9 refamp=0

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref ib_inbuf ib_inj ib_core ib_dac ib_outbuf segloc_bias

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
xcw_out_p outp 0 cparasitic c=6f
xcw_out_n outn 0 cparasitic c=6f

* latch inputs
clatch_p outp 0 30f
clatch_n outn 0 30f

* range through 1 kohm; tune from the DAC's own follower and sink, its gate behind the
* two selection switches
vrange range_src 0 {rangev*vdd}
rrange range_src range 1k
xdacout vdd 0 gate tune ib_dac segloc_dac_output
vgate gate_src 0 {gatev}
rgate gate_src gate 4k

* tank started near its free-running swing, released after the operating point
.ic v(tank_p)={vdd+0.4} v(tank_n)={vdd-0.4}

* Trapezoidal integration, since gear shifts an oscillator's f0 by (w h)^2 / 3. At 1 ps,
* halving the step moved f0 by 0.004 fL at tt in the 10.5 GHz range.
.option method=trap
.save v(tank_p) v(tank_n) v(refp) v(refn) v(outp) v(outn) v(tune) v(vdd)
.save @n.xinj.xm3.nsg13_lv_nmos[ids] @n.xinj.xm4.nsg13_lv_nmos[ids]
.save @n.xcore.xm1.nsg13_lv_nmos[ids] @n.xcore.xm2.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set detune = 0.012
set reflevel = 0.3
op
let supplyv = v(vdd)
set supply = "$&supplyv"

* Each range runs at five follower gate levels, tune near 0.35, 0.06, 0.2, 0.5 and 0.84 V at
* tt, so that the codes' whole window is covered. At each the free-running f0 comes first,
* and the locked runs follow: at fref = f0 (1 - detune), f0 (1 + detune) and f0 at the
* first level (0.15 to 0.3 fL apart over the corners), and at fref = f0 alone at the others,
* for the shift of the locked tank's f0 with tune. The f0 here only places fref; the
* figures come from the waveforms. A command bench may run the ranges apart, one each.
foreach r 1 0
  alterparam rangev=$r
  set point = 0
  foreach g 0.525 0.27 0.4 0.68 1.0
    let level = $g*$supply
    set gatevalue = "$&level"
    alterparam gatev=$gatevalue
    alterparam refamp=0
    alterparam fref=10e9
    reset
    tran 1p 8n 0 1p
    let vd = v(tank_p) - v(tank_n)
    meas tran tfirst when vd=0 rise=15
    meas tran tlast when vd=0 rise=50
    let f0 = 35/(tlast - tfirst)
    set f0value = $&f0
    echo "free_point $r $g $&f0"
    let iinj = @n.xinj.xm4.nsg13_lv_nmos[ids] - @n.xinj.xm3.nsg13_lv_nmos[ids]
    let iosc = @n.xcore.xm1.nsg13_lv_nmos[ids] - @n.xcore.xm2.nsg13_lv_nmos[ids]
    wrdata free$r$point v(refp) v(refn) v(tank_p) v(tank_n) iinj iosc v(outp) v(outn) v(tune)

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
      tran 1p 14n 0 1p
      let iinj = @n.xinj.xm4.nsg13_lv_nmos[ids] - @n.xinj.xm3.nsg13_lv_nmos[ids]
      let iosc = @n.xcore.xm1.nsg13_lv_nmos[ids] - @n.xcore.xm2.nsg13_lv_nmos[ids]
      echo "locked_point $r $g $side $frvalue"
      wrdata lock$r$point$side v(refp) v(refn) v(tank_p) v(tank_n) iinj iosc v(outp) v(outn) v(tune)
    end
    let next = $point + 1
    set point = "$&next"
  end
end
.endc
.end
