* Segloc output buffer: NMOS CML pair on the tank into the latch

.subckt segloc_outbuf vdd vss inp inn outp outn ibias

* tail mirror
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA reference diode
xmt tail ibias vss vss sg13_lv_nmos w=80u l=0.5u ng=40 as=15.7p ad=15.2p ps=99.6u pd=95.2u $ 40x, 2.0 mA at tt, 0.6 Vppd into the latch at 10.5 GHz and ss_hot from the start-up swing

* differential pair
xm1 outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ narrow for little tank loading, the tank swing steers the whole tail
xm2 outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* loads
xr1 vdd outn vss rppd w=2u l=2.05u b=0 m=1 $ 300 ohm, 1.2 Vppd fully switched, pole near 11 GHz with the latch
xr2 vdd outp vss rppd w=2u l=2.05u b=0 m=1

* wire loads
xcw1 inp vss cparasitic c=5f
xcw2 inn vss cparasitic c=5f
xcw3 outp vss cparasitic c=10f
xcw4 outn vss cparasitic c=10f
xcw5 tail vss cparasitic c=5f
.ends segloc_outbuf
