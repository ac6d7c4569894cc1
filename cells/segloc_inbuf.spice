* Segloc input buffer: terminated NMOS pair, AC-coupled to the injector gates

.subckt segloc_inbuf vdd vss refp refn outp outn ibias

* termination
xrt1 refp ctap vss rppd w=10u l=1.65u b=0 m=1 $ 50 ohm
xrt2 refn ctap vss rppd w=10u l=1.65u b=0 m=1
xct ctap vss cap_cmim w=20u l=20u $ 0.6 pF holds the floating centre tap at AC ground

* tail mirror
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA reference diode
xmt tail ibias vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u $ 32x, 1.5 mA

* differential pair
xm1 drain_n refp tail vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u $ 25 uA/um, less drain capacitance on the gain-bandwidth limited output
xm2 drain_p refn tail vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u
xrl1 vdd drain_n vss rppd w=4u l=8u b=0 m=1 $ 520 ohm, output pole near 5 GHz, gain-bandwidth limited at 10.5 GHz
xrl2 vdd drain_p vss rppd w=4u l=8u b=0 m=1

* coupling to the injector gates
xcc1 drain_p outp cap_cmim w=12u l=12u $ 0.22 pF, eight times the gate load
xcc2 drain_n outn cap_cmim w=12u l=12u

* wire loads
xcw1 refp vss cparasitic c=5f
xcw2 refn vss cparasitic c=5f
xcw3 drain_p vss cparasitic c=5f
xcw4 drain_n vss cparasitic c=5f
xcw5 outp vss cparasitic c=5f
xcw6 outn vss cparasitic c=5f
.ends segloc_inbuf
