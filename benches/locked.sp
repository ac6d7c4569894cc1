* Segloc core, injector and input buffer locked together: waveforms for Iinj/Iosc, locking range, amplitude
.param rangev=0 gatev=0.63 fref=10.5e9 refamp=0.3

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref ib_inbuf ib_inj ib_core ib_dac ib_outbuf segloc_bias

* reference from a 100 ohm differential source, 20 ps edges
* Each side sits at 0.9 V at the operating point and swings refamp either way from t = 0
* (open circuit), so refamp=0.3 gives the pins' 600 mV peak-to-peak differential minimum
* across the 100 ohm termination. A reference that started from one of its levels charged
* the input buffer's coupling capacitors off their running level, which took about 3 ns to
* leak away through the injector's gate bias.
vcm cm 0 0.9
vrefp1 srcp1 cm pulse(0 {refamp} 0 20p 20p {0.5/fref-20p} {1/fref})
vrefp2 srcp srcp1 pulse(0 {-refamp} {0.5/fref} 20p 20p {0.5/fref-20p} {1/fref})
vrefn1 cm srcn1 pulse(0 {refamp} 0 20p 20p {0.5/fref-20p} {1/fref})
vrefn2 srcn1 srcn pulse(0 {-refamp} {0.5/fref} 20p 20p {0.5/fref-20p} {1/fref})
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

* The reference alone starts the tank. A tank started near its swing from an initial
* condition charged the off bank's capacitors, and the locked phase crept for more than
* 10 ns while they discharged through the bank's 27 kohm.

* Trapezoidal integration, since gear shifts an oscillator's f0 by (w h)^2 / 3. At 1 ps,
* halving the step moved f0 by 0.004 fL at tt in the 10.5 GHz range.
.option method=trap
.save v(tank_p) v(tank_n) v(refp) v(refn) v(outp) v(outn) v(tune) v(vdd)
.save @n.xinj.xm3.nsg13_lv_nmos[ids] @n.xinj.xm4.nsg13_lv_nmos[ids]
.save @n.xcore.xm1.nsg13_lv_nmos[ids] @n.xcore.xm2.nsg13_lv_nmos[ids]

* The runs themselves (range, gate level and reference frequency of each) are added by
* segloc/injection.py, from the free-running f0 of the core_tune bench at each gate level.
.end
