* Segloc LC core: NMOS cross-coupled pair, PMOS varactors, range bank

.subckt segloc_core vdd vss tank_p tank_n tune range ibias

* tail mirror
* The core runs at the lowest tail current that keeps about 0.45 V of free-running
* swing at ss_hot, because Iinj/Iosc rises as Iosc falls against a fixed injector.
* ss_cold DC: tail 0.39 to 0.42 V; ss_hot DC: tail 0.43 to 0.46 V
xmd ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 50 uA reference diode, 4 um2 because the tail current moves f0 through the swing
xmt tail ibias vss vss sg13_lv_nmos w=52u l=1u ng=26 as=10.5p ad=9.9p ps=66.8u pd=61.9u $ 13x, 0.65 mA in the 10.5 GHz range, Iinj/Iosc 0.75 at ss_hot and below 1 at tt
xmt2 tail ibias tail_sw vss sg13_lv_nmos w=20u l=1u ng=10 as=4.2p ad=4.2p ps=28.2u pd=28.2u $ 5x more, 0.9 mA in the 8.5 GHz range, whose bank costs Q
xsw tail_sw range vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 20 ohm, 17 mV off the added mirror's drain

* cross-coupled pair
xm1 tank_p tank_n tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.64p ad=2.04p ps=17.64u pd=13.04u $ sized down with the tail, 2 um fingers, less fixed capacitance against the larger coil
xm2 tank_n tank_p tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.64p ad=2.04p ps=17.64u pd=13.04u

* varactors
* Gate on the tank, channel and well on tune. The accumulation edge of this device
* sits at tune 0.1 to 0.6 V with the gate at vdd, inside an NMOS follower's range.
xv1 tune tank_p tune tune sg13_lv_pmos w=22u l=0.5u ng=12 as=4.73p ad=4.18p ps=30.8u pd=26.6u $ sized with the 2.4 nH coil; at tt, tune 0.35 V gives 8.30 and 10.03 GHz; 12 fingers, so each varactor's two halves of six share the drawn cross-quad's centre
xv2 tune tank_n tune tune sg13_lv_pmos w=22u l=0.5u ng=12 as=4.73p ad=4.18p ps=30.8u pd=26.6u

* range bank, on when range is high
xcb1 tank_p bank_p cap_cmim w=9.3u l=9.3u $ 130 fF, holds the 8.5 GHz range centre with the 2.4 nH coil
xcb2 tank_n bank_n cap_cmim w=9.3u l=9.3u
xms bank_p range bank_n vss sg13_lv_nmos w=70u l=0.13u ng=35 as=13.6p ad=13.6p ps=85.6u pd=85.6u $ 6 ohm on, a series Q near 48 at 8.5 GHz with the two 130 fF capacitors
* The on bank's nodes are held at ground by a switch each. Through the bias resistors
* alone (27 kohm) the switch's junctions pumped them to 0.6 V at the start, and they crept
* back over 15 ns, moving f0 and the locked phase by 4 deg after 10 ns (tt, 8.5 GHz).
xpd1 bank_p range vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 1 kohm on, 0.3 ns with the bank's 0.3 pF; one finger of the bank switch's height
xpd2 bank_n range vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The off bank nodes sit at two thirds of vdd, not at vdd, because they follow the
* tank's swing through the bank and would put 1.85 V across the off switch's gate oxide.
xrb1 bank_p range_b vss rppd w=0.5u l=77u b=0 m=1 $ 40 kohm, with xrb3 two thirds of vdd when the bank is off; drawn as four 19.25 um bars in series
xrb2 bank_n range_b vss rppd w=0.5u l=77u b=0 m=1
xrb3 bank_p vss vss rppd w=0.5u l=154u b=0 m=1 $ 80 kohm, 27 kohm in all to AC ground for low tank loss; drawn as eight 19.25 um bars in series
xrb4 bank_n vss vss rppd w=0.5u l=154u b=0 m=1
xip range_b range vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin range_b range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends segloc_core
