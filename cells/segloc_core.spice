* Segloc LC core: NMOS cross-coupled pair, PMOS varactors, range bank

.subckt segloc_core vdd vss tank_p tank_n tune range ibias

* tail mirror
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA reference diode
xmt tail ibias vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u $ 32x for 1.6 mA, 0.3 V overdrive leaves headroom at ss_cold

* cross-coupled pair
xm1 tank_p tank_n tail vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ gm x Rp about 3 at 0.8 mA, 2 um fingers
xm2 tank_n tank_p tail vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* varactors
* Gate on the tank, channel and well on tune. The accumulation edge of this device
* sits at tune 0.1 to 0.6 V with the gate at vdd, inside an NMOS follower's range.
xv1 tune tank_p tune tune sg13_lv_pmos w=60u l=0.5u ng=30 as=12p ad=11.4p ps=76u pd=71.4u $ about 14% of f0 over tune 0.12 to 0.57 V in the 8.5 GHz range
xv2 tune tank_n tune tune sg13_lv_pmos w=60u l=0.5u ng=30 as=12p ad=11.4p ps=76u pd=71.4u

* range bank, on when range is high
xcb1 tank_p bank_p cap_cmim w=12.5u l=12.5u $ 234 fF, C ratio 1.53 between the ranges
xcb2 tank_n bank_n cap_cmim w=12.5u l=12.5u
xms bank_p range bank_n vss sg13_lv_nmos w=60u l=0.13u ng=30 as=12p ad=11.4p ps=76u pd=71.4u $ 6 ohm on, bank Q about 30
xrb1 bank_p range_b vss rppd w=0.5u l=38u b=0 m=1 $ 20 kohm, holds the off switch's junctions at vdd
xrb2 bank_n range_b vss rppd w=0.5u l=38u b=0 m=1
xip range_b range vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin range_b range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
xcw1 tank_p vss cparasitic c=10f
xcw2 tank_n vss cparasitic c=10f
xcw3 tail vss cparasitic c=5f
.ends segloc_core
