* Segloc lane: input buffer, injector, core, tuning DAC, output buffer, bias

.subckt segloc_lane vdd vss refp refn outp outn code5 code4 code3 code2 code1 code0 range iref

xbias vdd vss iref ib_inbuf ib_inj ib_core ib_dac ib_outbuf segloc_bias
xinbuf vdd vss refp refn inj_p inj_n ib_inbuf segloc_inbuf
xinj vdd vss inj_p inj_n tank_p tank_n ib_inj segloc_inj
xcoil tank_p tank_n vdd segloc_coil
xcore vdd vss tank_p tank_n tune range ib_core segloc_core
xdac vdd vss code5 code4 code3 code2 code1 code0 range dac_gate ib_dac segloc_dac
xdacout vdd vss dac_gate tune ib_dac segloc_dac_output
xoutbuf vdd vss tank_p tank_n outp outn ib_outbuf segloc_outbuf

* wire loads between blocks
xcw_inj_p inj_p vss cparasitic c=8f
xcw_inj_n inj_n vss cparasitic c=8f
xcw_tank_p tank_p vss cparasitic c=12f
xcw_tank_n tank_n vss cparasitic c=12f
xcw_tune tune vss cparasitic c=15f
xcw_out_p outp vss cparasitic c=6f
xcw_out_n outn vss cparasitic c=6f
xcw_bias1 ib_inbuf vss cparasitic c=5f
xcw_bias2 ib_inj vss cparasitic c=5f
xcw_bias3 ib_core vss cparasitic c=5f
xcw_bias4 ib_dac vss cparasitic c=5f
xcw_bias5 ib_outbuf vss cparasitic c=5f
.ends segloc_lane
