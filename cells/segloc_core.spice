* Segloc LC core: NMOS cross-coupled pair, PMOS varactors, range bank

.subckt segloc_core vdd vss tank_p tank_n tune range ibias

* tail mirror
* The core runs at the lowest tail current that keeps 0.4 V of free-running swing,
* because the locking range rises as Iosc falls against a fixed injector.
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA reference diode
xmt tail ibias vss vss sg13_lv_nmos w=48u l=0.5u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u $ 24x, 1.15 mA in the 10.5 GHz range, 0.49 V of free-running swing at ss_hot
xmt2 tail ibias tail_sw vss sg13_lv_nmos w=36u l=0.5u ng=18 as=7.44p ad=6.84p ps=47.44u pd=42.84u $ 18x more, 2.0 mA in the 8.5 GHz range, whose bank and varactors cost Q at ss_hot
xsw tail_sw range vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 20 ohm, 17 mV off the added mirror's drain

* cross-coupled pair
xm1 tank_p tank_n tail vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ gm x Rp about 3 at the 10.5 GHz tail, 2 um fingers
xm2 tank_n tank_p tail vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* varactors
* Gate on the tank, channel and well on tune. The accumulation edge of this device
* sits at tune 0.1 to 0.6 V with the gate at vdd, inside an NMOS follower's range.
xv1 tune tank_p tune tune sg13_lv_pmos w=62u l=0.5u ng=31 as=12.08p ad=12.08p ps=76.08u pd=76.08u $ puts both range centres near tune 0.35 V at tt, 15% of f0 over 0.1 to 0.6 V
xv2 tune tank_n tune tune sg13_lv_pmos w=62u l=0.5u ng=31 as=12.08p ad=12.08p ps=76.08u pd=76.08u

* range bank, on when range is high
xcb1 tank_p bank_p cap_cmim w=12.5u l=12.5u $ 234 fF, C ratio 1.53 between the ranges
xcb2 tank_n bank_n cap_cmim w=12.5u l=12.5u
xms bank_p range bank_n vss sg13_lv_nmos w=140u l=0.13u ng=70 as=27.2p ad=26.6p ps=171.2u pd=166.6u $ 3 ohm on, bank Q about 60 at tt
xrb1 bank_p range_b vss rppd w=0.5u l=38u b=0 m=1 $ 20 kohm, holds the off switch's junctions at vdd
xrb2 bank_n range_b vss rppd w=0.5u l=38u b=0 m=1
xip range_b range vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin range_b range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
xcw1 tank_p vss cparasitic c=10f
xcw2 tank_n vss cparasitic c=10f
xcw3 tail vss cparasitic c=5f
.ends segloc_core
