* Segloc folded-cascode injector

.subckt segloc_inj vdd vss inp inn tank_p tank_n ibias

* bias mirrors
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA reference diode
xmr pref ibias vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 uA into the PMOS diode
xmpd pref pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ PMOS reference, 6 uA/um for a low tail saturation voltage
xmpb cas pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 25 uA into the cascode bias stack

* cascode and gate bias
xrg1 gbias vss vss rppd w=0.5u l=15.5u b=0 m=1 $ 8 kohm, 0.2 V gate bias for the PMOS pair
xrg2 casr gbias vss rppd w=0.5u l=28.4u b=0 m=1 $ 15 kohm, sets the fold nodes near 0.35 V
xmc cas cas casr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ common-gate replica near its average current density
xcc cas vss cap_cmim w=16u l=16u $ AC ground for the common-gate gates
xcg gbias vss cap_cmim w=10u l=10u

* PMOS common-source pair
xmt src pref vdd vdd sg13_lv_pmos w=240u l=0.5u ng=120 as=46.2p ad=45.6p ps=290.2u pd=285.6u $ 60x, about 1.4 mA, below the 1.64 mA sink so the common-gate device never cuts off
xm1 fold_a inp src vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ gate capacitance matched to the buffer's own output capacitance
xm2 fold_b inn src vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xrb1 inp gbias vss rppd w=0.5u l=20u b=0 m=1 $ 10 kohm, far below the coupling corner
xrb2 inn gbias vss rppd w=0.5u l=20u b=0 m=1

* fold sinks
xms1 fold_a ibias vss vss sg13_lv_nmos w=70u l=0.3u ng=35 as=13.6p ad=13.6p ps=85.6u pd=85.6u $ 35x, 1.64 mA, above the 1.4 mA PMOS tail at tt
xms2 fold_b ibias vss vss sg13_lv_nmos w=70u l=0.3u ng=35 as=13.6p ad=13.6p ps=85.6u pd=85.6u

* common-gate devices into the tank
* The fold node driven from inp feeds tank_n: inp high steers current away from fold_a,
* so the device on tank_n sinks more and tank_n falls while tank_p rises with inp.
xm3 tank_n cas fold_a vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ 74% of the CS current reaches the tank at 10.5 GHz, drain near 1% of the tank
xm4 tank_p cas fold_b vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* wire loads
xcw1 tank_p vss cparasitic c=1f
xcw2 tank_n vss cparasitic c=1f
xcw3 fold_a vss cparasitic c=5f
xcw4 fold_b vss cparasitic c=5f
xcw5 inp vss cparasitic c=3f
xcw6 inn vss cparasitic c=3f
.ends segloc_inj
