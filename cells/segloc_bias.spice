* Segloc bias: 100 uA reference to 50 uA for every block

.subckt segloc_bias vdd vss iref ib_inbuf ib_inj ib_core ib_dac ib_outbuf

* reference diode and fold to PMOS
* tt DC: iref 0.49 V, pref 0.54 V
* The PMOS devices run at W/L 12, which keeps the diode's Vsg low enough at ss_hot for xmn1
* to stay saturated and gives every output its headroom. The NMOS devices are large for matching.
xmn0 iref iref vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 100 uA at 0.15 V overdrive, 32 um2
xmn1 pref iref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ half of the diode, 50 uA, 16 um2
xmp0 pref pref vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 48 um2, 0.3 mV Vt sigma

* one PMOS output a block
xmp1 ib_inbuf pref vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmp2 ib_inj pref vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmp3 ib_core pref vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmp4 ib_dac pref vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmp5 ib_outbuf pref vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* wire loads
xcw1 pref vss cparasitic c=5f
.ends segloc_bias
