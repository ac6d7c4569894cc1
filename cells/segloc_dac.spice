* Segloc tuning DAC: rppd string and row and column selection onto the follower's gate

* The 64 taps form eight rows of eight (tap = 8 row + column). The three lower bits
* select one tap switch in every row onto its row bus, and the three upper bits select
* one row bus onto the follower's gate, so two switches lie between any tap and the
* gate. Each decode is a selection by the code's bits, a tree two levels deep.

* static CMOS gates
.subckt segloc_dac_inv out in vdd vss
xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four or five switch gates, or four NAND3 inputs
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends segloc_dac_inv

.subckt segloc_dac_nand3 out a b c vdd vss
xmpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five switch gates and an inverter
xmpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpc out c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmna out a n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series, twice the inverter's width
xmnb n1 b n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnc n2 c vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends segloc_dac_nand3

* 3-to-8 decoders
.subckt segloc_dac_decode b2 b1 b0 low0 low1 low2 low3 low4 low5 low6 low7 high0 high1 high2 high3 high4 high5 high6 high7 vdd vss
* bit complements
xi2 b2_b b2 vdd vss segloc_dac_inv
xi1 b1_b b1 vdd vss segloc_dac_inv
xi0 b0_b b0 vdd vss segloc_dac_inv
* one-hot, active low
xg0 low0 b2_b b1_b b0_b vdd vss segloc_dac_nand3
xg1 low1 b2_b b1_b b0 vdd vss segloc_dac_nand3
xg2 low2 b2_b b1 b0_b vdd vss segloc_dac_nand3
xg3 low3 b2_b b1 b0 vdd vss segloc_dac_nand3
xg4 low4 b2 b1_b b0_b vdd vss segloc_dac_nand3
xg5 low5 b2 b1_b b0 vdd vss segloc_dac_nand3
xg6 low6 b2 b1 b0_b vdd vss segloc_dac_nand3
xg7 low7 b2 b1 b0 vdd vss segloc_dac_nand3
* active high
xh0 high0 low0 vdd vss segloc_dac_inv
xh1 high1 low1 vdd vss segloc_dac_inv
xh2 high2 low2 vdd vss segloc_dac_inv
xh3 high3 low3 vdd vss segloc_dac_inv
xh4 high4 low4 vdd vss segloc_dac_inv
xh5 high5 low5 vdd vss segloc_dac_inv
xh6 high6 low6 vdd vss segloc_dac_inv
xh7 high7 low7 vdd vss segloc_dac_inv
.ends segloc_dac_decode

.subckt segloc_dac_decode_rows b2 b1 b0 low0 low1 low2 low3 low4 low5 low6 low7 high0 high1 high2 high3 vdd vss
* bit complements
xi2 b2_b b2 vdd vss segloc_dac_inv
xi1 b1_b b1 vdd vss segloc_dac_inv
xi0 b0_b b0 vdd vss segloc_dac_inv
* one-hot, active low
xg0 low0 b2_b b1_b b0_b vdd vss segloc_dac_nand3
xg1 low1 b2_b b1_b b0 vdd vss segloc_dac_nand3
xg2 low2 b2_b b1 b0_b vdd vss segloc_dac_nand3
xg3 low3 b2_b b1 b0 vdd vss segloc_dac_nand3
xg4 low4 b2 b1_b b0_b vdd vss segloc_dac_nand3
xg5 low5 b2 b1_b b0 vdd vss segloc_dac_nand3
xg6 low6 b2 b1 b0_b vdd vss segloc_dac_nand3
xg7 low7 b2 b1 b0 vdd vss segloc_dac_nand3
* active high
xh0 high0 low0 vdd vss segloc_dac_inv
xh1 high1 low1 vdd vss segloc_dac_inv
xh2 high2 low2 vdd vss segloc_dac_inv
xh3 high3 low3 vdd vss segloc_dac_inv
.ends segloc_dac_decode_rows

* one row: eight taps onto the row bus
.subckt segloc_dac_row_n bus t0 t1 t2 t3 t4 t5 t6 t7 h0 h1 h2 h3 h4 h5 h6 h7 vss
* rows 0 to 2, taps at 0.32 to 0.63 V at tt, where an NMOS switch conducts well
xm0 bus h0 t0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um saturated on the gate's charge after a step down
xm1 bus h1 t1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 bus h2 t2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 bus h3 t3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 bus h4 t4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5 bus h5 t5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6 bus h6 t6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm7 bus h7 t7 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends segloc_dac_row_n

.subckt segloc_dac_row_p bus t0 t1 t2 t3 t4 t5 t6 t7 l0 l1 l2 l3 l4 l5 l6 l7 vdd
* rows 4 to 7, taps at 0.75 to 1.16 V at tt
xm0 bus l0 t0 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.75 V or more of Vsg
xm1 bus l1 t1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2 bus l2 t2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3 bus l3 t3 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4 bus l4 t4 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm5 bus l5 t5 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm6 bus l6 t6 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm7 bus l7 t7 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends segloc_dac_row_p

.subckt segloc_dac_row_t bus t0 t1 t2 t3 t4 t5 t6 t7 h0 h1 h2 h3 h4 h5 h6 h7 l0 l1 l2 l3 l4 l5 l6 l7 vdd vss
* row 3, taps at 0.64 to 0.73 V at tt, where neither device conducts well alone at ss_cold
xn0 bus h0 t0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS as on rows 0 to 2
xp0 bus l0 t0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1 bus h1 t1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1 bus l1 t1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 bus h2 t2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 bus l2 t2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 bus h3 t3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp3 bus l3 t3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4 bus h4 t4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp4 bus l4 t4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5 bus h5 t5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp5 bus l5 t5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn6 bus h6 t6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp6 bus l6 t6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn7 bus h7 t7 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp7 bus l7 t7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends segloc_dac_row_t

* uniform string
.subckt segloc_dac_string
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ bot vss
xr0 t0 bot vss rppd w=6u l=0.6u b=0 m=1 $ 38 ohm, 13.3 mV a code at the taps; 0.35 mA through the string keeps tap 0 near 0.7 kohm
xr1 t1 t0 vss rppd w=6u l=0.6u b=0 m=1
xr2 t2 t1 vss rppd w=6u l=0.6u b=0 m=1
xr3 t3 t2 vss rppd w=6u l=0.6u b=0 m=1
xr4 t4 t3 vss rppd w=6u l=0.6u b=0 m=1
xr5 t5 t4 vss rppd w=6u l=0.6u b=0 m=1
xr6 t6 t5 vss rppd w=6u l=0.6u b=0 m=1
xr7 t7 t6 vss rppd w=6u l=0.6u b=0 m=1
xr8 t8 t7 vss rppd w=6u l=0.6u b=0 m=1
xr9 t9 t8 vss rppd w=6u l=0.6u b=0 m=1
xr10 t10 t9 vss rppd w=6u l=0.6u b=0 m=1
xr11 t11 t10 vss rppd w=6u l=0.6u b=0 m=1
xr12 t12 t11 vss rppd w=6u l=0.6u b=0 m=1
xr13 t13 t12 vss rppd w=6u l=0.6u b=0 m=1
xr14 t14 t13 vss rppd w=6u l=0.6u b=0 m=1
xr15 t15 t14 vss rppd w=6u l=0.6u b=0 m=1
xr16 t16 t15 vss rppd w=6u l=0.6u b=0 m=1
xr17 t17 t16 vss rppd w=6u l=0.6u b=0 m=1
xr18 t18 t17 vss rppd w=6u l=0.6u b=0 m=1
xr19 t19 t18 vss rppd w=6u l=0.6u b=0 m=1
xr20 t20 t19 vss rppd w=6u l=0.6u b=0 m=1
xr21 t21 t20 vss rppd w=6u l=0.6u b=0 m=1
xr22 t22 t21 vss rppd w=6u l=0.6u b=0 m=1
xr23 t23 t22 vss rppd w=6u l=0.6u b=0 m=1
xr24 t24 t23 vss rppd w=6u l=0.6u b=0 m=1
xr25 t25 t24 vss rppd w=6u l=0.6u b=0 m=1
xr26 t26 t25 vss rppd w=6u l=0.6u b=0 m=1
xr27 t27 t26 vss rppd w=6u l=0.6u b=0 m=1
xr28 t28 t27 vss rppd w=6u l=0.6u b=0 m=1
xr29 t29 t28 vss rppd w=6u l=0.6u b=0 m=1
xr30 t30 t29 vss rppd w=6u l=0.6u b=0 m=1
xr31 t31 t30 vss rppd w=6u l=0.6u b=0 m=1
xr32 t32 t31 vss rppd w=6u l=0.6u b=0 m=1
xr33 t33 t32 vss rppd w=6u l=0.6u b=0 m=1
xr34 t34 t33 vss rppd w=6u l=0.6u b=0 m=1
xr35 t35 t34 vss rppd w=6u l=0.6u b=0 m=1
xr36 t36 t35 vss rppd w=6u l=0.6u b=0 m=1
xr37 t37 t36 vss rppd w=6u l=0.6u b=0 m=1
xr38 t38 t37 vss rppd w=6u l=0.6u b=0 m=1
xr39 t39 t38 vss rppd w=6u l=0.6u b=0 m=1
xr40 t40 t39 vss rppd w=6u l=0.6u b=0 m=1
xr41 t41 t40 vss rppd w=6u l=0.6u b=0 m=1
xr42 t42 t41 vss rppd w=6u l=0.6u b=0 m=1
xr43 t43 t42 vss rppd w=6u l=0.6u b=0 m=1
xr44 t44 t43 vss rppd w=6u l=0.6u b=0 m=1
xr45 t45 t44 vss rppd w=6u l=0.6u b=0 m=1
xr46 t46 t45 vss rppd w=6u l=0.6u b=0 m=1
xr47 t47 t46 vss rppd w=6u l=0.6u b=0 m=1
xr48 t48 t47 vss rppd w=6u l=0.6u b=0 m=1
xr49 t49 t48 vss rppd w=6u l=0.6u b=0 m=1
xr50 t50 t49 vss rppd w=6u l=0.6u b=0 m=1
xr51 t51 t50 vss rppd w=6u l=0.6u b=0 m=1
xr52 t52 t51 vss rppd w=6u l=0.6u b=0 m=1
xr53 t53 t52 vss rppd w=6u l=0.6u b=0 m=1
xr54 t54 t53 vss rppd w=6u l=0.6u b=0 m=1
xr55 t55 t54 vss rppd w=6u l=0.6u b=0 m=1
xr56 t56 t55 vss rppd w=6u l=0.6u b=0 m=1
xr57 t57 t56 vss rppd w=6u l=0.6u b=0 m=1
xr58 t58 t57 vss rppd w=6u l=0.6u b=0 m=1
xr59 t59 t58 vss rppd w=6u l=0.6u b=0 m=1
xr60 t60 t59 vss rppd w=6u l=0.6u b=0 m=1
xr61 t61 t60 vss rppd w=6u l=0.6u b=0 m=1
xr62 t62 t61 vss rppd w=6u l=0.6u b=0 m=1
xr63 t63 t62 vss rppd w=6u l=0.6u b=0 m=1
.ends segloc_dac_string

.subckt segloc_dac vdd vss code5 code4 code3 code2 code1 code0 range gate ibias

* range set points
* The string's ends sit at ratios of vdd set by four parts, one a window edge. At tt
* one micrometre of part (43 ohm) moves its edge by about 10 mV. Lengthen xrb1 to raise
* the bottom of both ranges and xrbx to raise the bottom of the 10.5 GHz range alone.
* Lengthen xrt1 to lower the top of both ranges and xrtx to lower the top of the
* 10.5 GHz range alone. xrt1 is near its shortest, because tap 63 of the 8.5 GHz range
* sits only 39 mV under vdd at tt, so a higher top needs a follower with less Vgs. The
* other edge of the same range moves by up to half as much, so run the code bench again
* after each change.
* tt DC: t63 1.161 V and t0 0.323 V in the 8.5 GHz range, 1.104 and 0.323 V in the 10.5 GHz range
xrt1 top_mid t63 vss rppd w=6u l=0.57u b=0 m=1 $ top of the 8.5 GHz range
xrtx vdd top_mid vss rppd w=6u l=5.66u b=0 m=1 $ top of the 10.5 GHz range
xrb1 bot bot_mid vss rppd w=6u l=19.1u b=0 m=1 $ bottom of the 8.5 GHz range
xrbx bot_mid vss vss rppd w=6u l=2.2u b=0 m=1 $ bottom of the 10.5 GHz range
xmpr top_mid range_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u $ shorts xrtx in the 8.5 GHz range, about 15 ohm
xmnr bot_mid range vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u $ shorts xrbx in the 8.5 GHz range, about 15 ohm
xir range_b range vdd vss segloc_dac_inv

* string
xstring
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ bot vss segloc_dac_string

* decoders
xcol code2 code1 code0 col_b0 col_b1 col_b2 col_b3 col_b4 col_b5 col_b6 col_b7 col0 col1 col2 col3 col4 col5 col6 col7 vdd vss segloc_dac_decode
xrow code5 code4 code3 row_b0 row_b1 row_b2 row_b3 row_b4 row_b5 row_b6 row_b7 row0 row1 row2 row3 vdd vss segloc_dac_decode_rows

* rows onto their buses
xrow0 bus0 t0 t1 t2 t3 t4 t5 t6 t7 col0 col1 col2 col3 col4 col5 col6 col7 vss segloc_dac_row_n
xrow1 bus1 t8 t9 t10 t11 t12 t13 t14 t15 col0 col1 col2 col3 col4 col5 col6 col7 vss segloc_dac_row_n
xrow2 bus2 t16 t17 t18 t19 t20 t21 t22 t23 col0 col1 col2 col3 col4 col5 col6 col7 vss segloc_dac_row_n
xrow3 bus3 t24 t25 t26 t27 t28 t29 t30 t31 col0 col1 col2 col3 col4 col5 col6 col7 col_b0 col_b1 col_b2 col_b3 col_b4 col_b5 col_b6 col_b7 vdd vss segloc_dac_row_t
xrow4 bus4 t32 t33 t34 t35 t36 t37 t38 t39 col_b0 col_b1 col_b2 col_b3 col_b4 col_b5 col_b6 col_b7 vdd segloc_dac_row_p
xrow5 bus5 t40 t41 t42 t43 t44 t45 t46 t47 col_b0 col_b1 col_b2 col_b3 col_b4 col_b5 col_b6 col_b7 vdd segloc_dac_row_p
xrow6 bus6 t48 t49 t50 t51 t52 t53 t54 t55 col_b0 col_b1 col_b2 col_b3 col_b4 col_b5 col_b6 col_b7 vdd segloc_dac_row_p
xrow7 bus7 t56 t57 t58 t59 t60 t61 t62 t63 col_b0 col_b1 col_b2 col_b3 col_b4 col_b5 col_b6 col_b7 vdd segloc_dac_row_p

* buses onto the follower's gate
* Rows 0 to 3 get transmission gates, because on a step down the gate's charge lifts the
* bus, and an NMOS switch alone ran out of overdrive. Wider switches load the gate with
* their junctions and settled more slowly.
xnb0 gate row0 bus0 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half the junction of a 6 um switch
xpb0 gate row_b0 bus0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ takes the charge while the gate is high
xnb1 gate row1 bus1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpb1 gate row_b1 bus1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb2 gate row2 bus2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpb2 gate row_b2 bus2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb3 gate row3 bus3 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpb3 gate row_b3 bus3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb4 gate row_b4 bus4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb5 gate row_b5 bus5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb6 gate row_b6 bus6 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb7 gate row_b7 bus7 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
xcwb0 bus0 vss cparasitic c=2f
xcwb1 bus1 vss cparasitic c=2f
xcwb2 bus2 vss cparasitic c=2f
xcwb3 bus3 vss cparasitic c=2f
xcwb4 bus4 vss cparasitic c=2f
xcwb5 bus5 vss cparasitic c=2f
xcwb6 bus6 vss cparasitic c=2f
xcwb7 bus7 vss cparasitic c=2f
.ends segloc_dac
