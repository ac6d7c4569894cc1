* Segloc tuning DAC's output stage: NMOS source follower and its mirror sink onto tune

.subckt segloc_dac_output vdd vss gate tune ibias

* follower sink
* tt DC: ibias 0.38 V
xmd ibias ibias vss vss sg13_lv_nmos w=14.4u l=1.4u ng=2 as=4.896p ad=2.448p ps=30.16u pd=15.08u $ 50 uA diode, 20 um2 for matching
xmk1 tune ibias vss vss sg13_lv_nmos w=14.4u l=1.4u ng=2 as=4.896p ad=2.448p ps=30.16u pd=15.08u $ four separate copies of the diode, 200 uA
xmk2 tune ibias vss vss sg13_lv_nmos w=14.4u l=1.4u ng=2 as=4.896p ad=2.448p ps=30.16u pd=15.08u
xmk3 tune ibias vss vss sg13_lv_nmos w=14.4u l=1.4u ng=2 as=4.896p ad=2.448p ps=30.16u pd=15.08u
xmk4 tune ibias vss vss sg13_lv_nmos w=14.4u l=1.4u ng=2 as=4.896p ad=2.448p ps=30.16u pd=15.08u
xcd ibias vss cap_cmim w=63.2u l=63.2u $ 6 pF holds the sink gates against the tune step

* source follower
* tt DC, 8.5 GHz range: gate 0.323 V and tune 0.080 V at code 0, gate 1.161 V and tune 0.800 V at code 63
xmf vdd gate tune vss sg13_lv_nmos w=200u l=0.4u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u $ 80 um2 for Vt matching, W/L 500 keeps Vgs at 0.36 V at tune 0.8 V

* wire loads
xcw1 tune vss cparasitic c=20f
xcw2 gate vss cparasitic c=5f
.ends segloc_dac_output
