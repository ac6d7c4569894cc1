* Segloc folded-cascode injector

.subckt segloc_inj vdd vss inp inn tank_p tank_n ibias

* bias mirrors
xmd ibias ibias vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 50 uA reference diode at the sinks' current density
xmr pref ibias vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 50 uA into the PMOS diode
xmpd pref pref vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ PMOS reference, 6 uA/um for a low tail saturation voltage
xmpb cas pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 25 uA into the cascode bias stack

* cascode and gate bias
xrg1 gbias vss vss rppd w=0.5u l=7.8u b=0 m=1 $ 4 kohm, 0.06 V of gate bias with the stack current at the slow corners, so the PMOS tail keeps its Vds at 1.14 V
xrg2 casr gbias vss rppd w=0.5u l=34u b=0 m=1 $ 18 kohm, raised with the lower gate bias to hold the fold nodes up
xmc cas cas casr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ common-gate replica near its average current density
xcc cas vss cap_cmim w=16u l=16u $ AC ground for the common-gate gates
xcg gbias vss cap_cmim w=10u l=10u

* PMOS common-source pair
* ss_hot DC: src 0.88 V, gbias 0.06 V, fold 0.34 V, cas 1.03 V; ss_cold DC: src 0.90 V, fold 0.32 V
xmt src pref vdd vdd sg13_lv_pmos w=288u l=0.5u ng=144 as=55.4p ad=54.7p ps=347.8u pd=342.7u $ 36x, 1.8 mA, above the core tail of either range; 2.25 mA sinks keep the common-gate devices on
xm1 fold_a inp src vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ gate capacitance matched to the buffer's own output capacitance
xm2 fold_b inn src vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xrb1 inp gbias vss rppd w=0.5u l=20u b=0 m=1 $ 10 kohm, far below the coupling corner
xrb2 inn gbias vss rppd w=0.5u l=20u b=0 m=1

* fold sinks
xms1 fold_a ibias vss vss sg13_lv_nmos w=45u l=0.3u ng=15 as=9.3p ad=8.6p ps=57.5u pd=52.2u $ 45x, 2.25 mA, 1.25 times the PMOS tail; 0.3 um long so that 45 um carries it with little fold capacitance
xms2 fold_b ibias vss vss sg13_lv_nmos w=45u l=0.3u ng=15 as=9.3p ad=8.6p ps=57.5u pd=52.2u

* common-gate devices into the tank
* The fold node driven from inp feeds tank_n: inp high steers current away from fold_a,
* so the device on tank_n sinks more and tank_n falls while tank_p rises with inp.
xm3 tank_n cas fold_a vss sg13_lv_nmos w=28u l=0.2u ng=7 as=6.72p ad=6.72p ps=39.9u pd=39.9u $ 0.2 um for output resistance; 28 um for less Vgs, so the fold nodes sit above the sinks' saturation voltage
xm4 tank_p cas fold_b vss sg13_lv_nmos w=28u l=0.2u ng=7 as=6.72p ad=6.72p ps=39.9u pd=39.9u

.ends segloc_inj
