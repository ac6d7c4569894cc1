* Segloc bias: 100 uA reference to 50 uA for every block

.subckt segloc_bias vdd vss iref ib_inbuf ib_inj ib_core ib_dac ib_outbuf

* reference diode and fold to PMOS
xmn0 iref iref vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 100 uA at 0.15 V overdrive
xmn1 pref iref vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ half of the diode, 50 uA
xmp0 pref pref vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 16 um2 keeps each output within 1% sigma

* one PMOS output a block
xmp1 ib_inbuf pref vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xmp2 ib_inj pref vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xmp3 ib_core pref vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xmp4 ib_dac pref vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xmp5 ib_outbuf pref vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* wire loads
xcw1 pref vss cparasitic c=5f
.ends segloc_bias
