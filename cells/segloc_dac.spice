* Segloc tuning DAC: resistor string, binary tree, NMOS follower onto tune
* Written by tools/make_dac.py; edit the sizes there and run it again.

.subckt segloc_dac vdd vss code5 code4 code3 code2 code1 code0 range tune ibias

* follower bias
xmd ibias ibias vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 50 uA diode, 20 um2 for the mirror's share of tune sigma
xmk tune ibias vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ 3x, 150 uA is what the budget leaves after the string, saturated down to tune 0.1 V

* source follower
xmf vdd gate tune vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 20 um2 for 1 mV sigma, wide and short for the lowest Vgs and the most headroom

* range set points
* The string's ends sit at ratios of vdd set by the four parts below, counted in string
* units (51.3 ohm, 65 ohm/um at 4 um width plus 17.5 ohm of heads). The follower's Vgs
* comes off each tap, so the tune window at tt is 0.10 to 0.60 V in range 1 and 0.15 to
* 0.50 V in range 0. To move a set point, change a part's length.
xrt1 top_mid top vss rppd w=4u l=12.63u b=0 m=1 $ 16.35 units, top part in both ranges
xrtx vdd top_mid vss rppd w=4u l=21.71u b=0 m=1 $ 27.85 units, added top part in range 0
xrb1 t0 bot_mid vss rppd w=4u l=35.13u b=0 m=1 $ 44.85 units, bottom part in both ranges
xrbx bot_mid vss vss rppd w=4u l=23.84u b=0 m=1 $ 30.55 units, added bottom part in range 0
xmpr top_mid range_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ shorts the added top part in range 1, 15 ohm against 0.8 kohm
xmnr bot_mid range vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ shorts the added bottom part in range 1, 15 ohm against 2.3 kohm
xmpi range_b range vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmni range_b range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* uniform string
xru0 t1 t0 vss rppd w=4u l=0.52u b=0 m=1 $ 7.9 mV a step at tune in range 1, 4 um wide for matching
xru1 t2 t1 vss rppd w=4u l=0.52u b=0 m=1
xru2 t3 t2 vss rppd w=4u l=0.52u b=0 m=1
xru3 t4 t3 vss rppd w=4u l=0.52u b=0 m=1
xru4 t5 t4 vss rppd w=4u l=0.52u b=0 m=1
xru5 t6 t5 vss rppd w=4u l=0.52u b=0 m=1
xru6 t7 t6 vss rppd w=4u l=0.52u b=0 m=1
xru7 t8 t7 vss rppd w=4u l=0.52u b=0 m=1
xru8 t9 t8 vss rppd w=4u l=0.52u b=0 m=1
xru9 t10 t9 vss rppd w=4u l=0.52u b=0 m=1
xru10 t11 t10 vss rppd w=4u l=0.52u b=0 m=1
xru11 t12 t11 vss rppd w=4u l=0.52u b=0 m=1
xru12 t13 t12 vss rppd w=4u l=0.52u b=0 m=1
xru13 t14 t13 vss rppd w=4u l=0.52u b=0 m=1
xru14 t15 t14 vss rppd w=4u l=0.52u b=0 m=1
xru15 t16 t15 vss rppd w=4u l=0.52u b=0 m=1
xru16 t17 t16 vss rppd w=4u l=0.52u b=0 m=1
xru17 t18 t17 vss rppd w=4u l=0.52u b=0 m=1
xru18 t19 t18 vss rppd w=4u l=0.52u b=0 m=1
xru19 t20 t19 vss rppd w=4u l=0.52u b=0 m=1
xru20 t21 t20 vss rppd w=4u l=0.52u b=0 m=1
xru21 t22 t21 vss rppd w=4u l=0.52u b=0 m=1
xru22 t23 t22 vss rppd w=4u l=0.52u b=0 m=1
xru23 t24 t23 vss rppd w=4u l=0.52u b=0 m=1
xru24 t25 t24 vss rppd w=4u l=0.52u b=0 m=1
xru25 t26 t25 vss rppd w=4u l=0.52u b=0 m=1
xru26 t27 t26 vss rppd w=4u l=0.52u b=0 m=1
xru27 t28 t27 vss rppd w=4u l=0.52u b=0 m=1
xru28 t29 t28 vss rppd w=4u l=0.52u b=0 m=1
xru29 t30 t29 vss rppd w=4u l=0.52u b=0 m=1
xru30 t31 t30 vss rppd w=4u l=0.52u b=0 m=1
xru31 t32 t31 vss rppd w=4u l=0.52u b=0 m=1
xru32 t33 t32 vss rppd w=4u l=0.52u b=0 m=1
xru33 t34 t33 vss rppd w=4u l=0.52u b=0 m=1
xru34 t35 t34 vss rppd w=4u l=0.52u b=0 m=1
xru35 t36 t35 vss rppd w=4u l=0.52u b=0 m=1
xru36 t37 t36 vss rppd w=4u l=0.52u b=0 m=1
xru37 t38 t37 vss rppd w=4u l=0.52u b=0 m=1
xru38 t39 t38 vss rppd w=4u l=0.52u b=0 m=1
xru39 t40 t39 vss rppd w=4u l=0.52u b=0 m=1
xru40 t41 t40 vss rppd w=4u l=0.52u b=0 m=1
xru41 t42 t41 vss rppd w=4u l=0.52u b=0 m=1
xru42 t43 t42 vss rppd w=4u l=0.52u b=0 m=1
xru43 t44 t43 vss rppd w=4u l=0.52u b=0 m=1
xru44 t45 t44 vss rppd w=4u l=0.52u b=0 m=1
xru45 t46 t45 vss rppd w=4u l=0.52u b=0 m=1
xru46 t47 t46 vss rppd w=4u l=0.52u b=0 m=1
xru47 t48 t47 vss rppd w=4u l=0.52u b=0 m=1
xru48 t49 t48 vss rppd w=4u l=0.52u b=0 m=1
xru49 t50 t49 vss rppd w=4u l=0.52u b=0 m=1
xru50 t51 t50 vss rppd w=4u l=0.52u b=0 m=1
xru51 t52 t51 vss rppd w=4u l=0.52u b=0 m=1
xru52 t53 t52 vss rppd w=4u l=0.52u b=0 m=1
xru53 t54 t53 vss rppd w=4u l=0.52u b=0 m=1
xru54 t55 t54 vss rppd w=4u l=0.52u b=0 m=1
xru55 t56 t55 vss rppd w=4u l=0.52u b=0 m=1
xru56 t57 t56 vss rppd w=4u l=0.52u b=0 m=1
xru57 t58 t57 vss rppd w=4u l=0.52u b=0 m=1
xru58 t59 t58 vss rppd w=4u l=0.52u b=0 m=1
xru59 t60 t59 vss rppd w=4u l=0.52u b=0 m=1
xru60 t61 t60 vss rppd w=4u l=0.52u b=0 m=1
xru61 t62 t61 vss rppd w=4u l=0.52u b=0 m=1
xru62 t63 t62 vss rppd w=4u l=0.52u b=0 m=1
xru63 top t63 vss rppd w=4u l=0.52u b=0 m=1

* bit inverters
xmpb0 bit0_b code0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the three lower bits drive 32 to 128 tree gates each way
xmnb0 bit0_b code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpt0 bit0 bit0_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnt0 bit0 bit0_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb1 bit1_b code1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb1 bit1_b code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpt1 bit1 bit1_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnt1 bit1 bit1_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb2 bit2_b code2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb2 bit2_b code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpt2 bit2 bit2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnt2 bit2 bit2_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb3 bit3_b code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 tree gates or fewer each way
xmnb3 bit3_b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpt3 bit3 bit3_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnt3 bit3 bit3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpb4 bit4_b code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb4 bit4_b code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpt4 bit4 bit4_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnt4 bit4 bit4_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpb5 bit5_b code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb5 bit5_b code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpt5 bit5 bit5_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnt5 bit5 bit5_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tree level 1, code0
xn1_0 n1_0 bit0_b t0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gates, the taps span 0.43 to 1.03 V; one size at every level keeps the tree's delay lowest
xp1_0 n1_0 bit0 t0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_1 n1_0 bit0 t1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_1 n1_0 bit0_b t1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_2 n1_1 bit0_b t2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_2 n1_1 bit0 t2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_3 n1_1 bit0 t3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_3 n1_1 bit0_b t3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_4 n1_2 bit0_b t4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_4 n1_2 bit0 t4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_5 n1_2 bit0 t5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_5 n1_2 bit0_b t5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_6 n1_3 bit0_b t6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_6 n1_3 bit0 t6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_7 n1_3 bit0 t7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_7 n1_3 bit0_b t7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_8 n1_4 bit0_b t8 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_8 n1_4 bit0 t8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_9 n1_4 bit0 t9 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_9 n1_4 bit0_b t9 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_10 n1_5 bit0_b t10 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_10 n1_5 bit0 t10 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_11 n1_5 bit0 t11 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_11 n1_5 bit0_b t11 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_12 n1_6 bit0_b t12 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_12 n1_6 bit0 t12 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_13 n1_6 bit0 t13 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_13 n1_6 bit0_b t13 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_14 n1_7 bit0_b t14 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_14 n1_7 bit0 t14 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_15 n1_7 bit0 t15 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_15 n1_7 bit0_b t15 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_16 n1_8 bit0_b t16 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_16 n1_8 bit0 t16 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_17 n1_8 bit0 t17 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_17 n1_8 bit0_b t17 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_18 n1_9 bit0_b t18 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_18 n1_9 bit0 t18 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_19 n1_9 bit0 t19 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_19 n1_9 bit0_b t19 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_20 n1_10 bit0_b t20 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_20 n1_10 bit0 t20 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_21 n1_10 bit0 t21 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_21 n1_10 bit0_b t21 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_22 n1_11 bit0_b t22 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_22 n1_11 bit0 t22 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_23 n1_11 bit0 t23 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_23 n1_11 bit0_b t23 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_24 n1_12 bit0_b t24 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_24 n1_12 bit0 t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_25 n1_12 bit0 t25 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_25 n1_12 bit0_b t25 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_26 n1_13 bit0_b t26 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_26 n1_13 bit0 t26 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_27 n1_13 bit0 t27 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_27 n1_13 bit0_b t27 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_28 n1_14 bit0_b t28 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_28 n1_14 bit0 t28 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_29 n1_14 bit0 t29 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_29 n1_14 bit0_b t29 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_30 n1_15 bit0_b t30 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_30 n1_15 bit0 t30 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_31 n1_15 bit0 t31 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_31 n1_15 bit0_b t31 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_32 n1_16 bit0_b t32 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_32 n1_16 bit0 t32 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_33 n1_16 bit0 t33 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_33 n1_16 bit0_b t33 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_34 n1_17 bit0_b t34 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_34 n1_17 bit0 t34 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_35 n1_17 bit0 t35 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_35 n1_17 bit0_b t35 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_36 n1_18 bit0_b t36 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_36 n1_18 bit0 t36 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_37 n1_18 bit0 t37 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_37 n1_18 bit0_b t37 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_38 n1_19 bit0_b t38 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_38 n1_19 bit0 t38 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_39 n1_19 bit0 t39 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_39 n1_19 bit0_b t39 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_40 n1_20 bit0_b t40 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_40 n1_20 bit0 t40 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_41 n1_20 bit0 t41 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_41 n1_20 bit0_b t41 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_42 n1_21 bit0_b t42 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_42 n1_21 bit0 t42 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_43 n1_21 bit0 t43 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_43 n1_21 bit0_b t43 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_44 n1_22 bit0_b t44 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_44 n1_22 bit0 t44 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_45 n1_22 bit0 t45 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_45 n1_22 bit0_b t45 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_46 n1_23 bit0_b t46 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_46 n1_23 bit0 t46 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_47 n1_23 bit0 t47 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_47 n1_23 bit0_b t47 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_48 n1_24 bit0_b t48 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_48 n1_24 bit0 t48 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_49 n1_24 bit0 t49 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_49 n1_24 bit0_b t49 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_50 n1_25 bit0_b t50 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_50 n1_25 bit0 t50 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_51 n1_25 bit0 t51 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_51 n1_25 bit0_b t51 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_52 n1_26 bit0_b t52 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_52 n1_26 bit0 t52 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_53 n1_26 bit0 t53 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_53 n1_26 bit0_b t53 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_54 n1_27 bit0_b t54 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_54 n1_27 bit0 t54 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_55 n1_27 bit0 t55 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_55 n1_27 bit0_b t55 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_56 n1_28 bit0_b t56 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_56 n1_28 bit0 t56 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_57 n1_28 bit0 t57 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_57 n1_28 bit0_b t57 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_58 n1_29 bit0_b t58 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_58 n1_29 bit0 t58 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_59 n1_29 bit0 t59 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_59 n1_29 bit0_b t59 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_60 n1_30 bit0_b t60 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_60 n1_30 bit0 t60 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_61 n1_30 bit0 t61 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_61 n1_30 bit0_b t61 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_62 n1_31 bit0_b t62 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_62 n1_31 bit0 t62 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1_63 n1_31 bit0 t63 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_63 n1_31 bit0_b t63 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tree level 2, code1
xn2_0 n2_0 bit1_b n1_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_0 n2_0 bit1 n1_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_1 n2_0 bit1 n1_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_1 n2_0 bit1_b n1_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_2 n2_1 bit1_b n1_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_2 n2_1 bit1 n1_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_3 n2_1 bit1 n1_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_3 n2_1 bit1_b n1_3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_4 n2_2 bit1_b n1_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_4 n2_2 bit1 n1_4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_5 n2_2 bit1 n1_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_5 n2_2 bit1_b n1_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_6 n2_3 bit1_b n1_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_6 n2_3 bit1 n1_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_7 n2_3 bit1 n1_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_7 n2_3 bit1_b n1_7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_8 n2_4 bit1_b n1_8 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_8 n2_4 bit1 n1_8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_9 n2_4 bit1 n1_9 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_9 n2_4 bit1_b n1_9 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_10 n2_5 bit1_b n1_10 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_10 n2_5 bit1 n1_10 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_11 n2_5 bit1 n1_11 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_11 n2_5 bit1_b n1_11 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_12 n2_6 bit1_b n1_12 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_12 n2_6 bit1 n1_12 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_13 n2_6 bit1 n1_13 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_13 n2_6 bit1_b n1_13 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_14 n2_7 bit1_b n1_14 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_14 n2_7 bit1 n1_14 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_15 n2_7 bit1 n1_15 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_15 n2_7 bit1_b n1_15 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_16 n2_8 bit1_b n1_16 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_16 n2_8 bit1 n1_16 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_17 n2_8 bit1 n1_17 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_17 n2_8 bit1_b n1_17 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_18 n2_9 bit1_b n1_18 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_18 n2_9 bit1 n1_18 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_19 n2_9 bit1 n1_19 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_19 n2_9 bit1_b n1_19 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_20 n2_10 bit1_b n1_20 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_20 n2_10 bit1 n1_20 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_21 n2_10 bit1 n1_21 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_21 n2_10 bit1_b n1_21 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_22 n2_11 bit1_b n1_22 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_22 n2_11 bit1 n1_22 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_23 n2_11 bit1 n1_23 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_23 n2_11 bit1_b n1_23 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_24 n2_12 bit1_b n1_24 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_24 n2_12 bit1 n1_24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_25 n2_12 bit1 n1_25 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_25 n2_12 bit1_b n1_25 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_26 n2_13 bit1_b n1_26 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_26 n2_13 bit1 n1_26 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_27 n2_13 bit1 n1_27 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_27 n2_13 bit1_b n1_27 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_28 n2_14 bit1_b n1_28 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_28 n2_14 bit1 n1_28 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_29 n2_14 bit1 n1_29 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_29 n2_14 bit1_b n1_29 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_30 n2_15 bit1_b n1_30 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_30 n2_15 bit1 n1_30 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2_31 n2_15 bit1 n1_31 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_31 n2_15 bit1_b n1_31 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tree level 3, code2
xn3_0 n3_0 bit2_b n2_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_0 n3_0 bit2 n2_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_1 n3_0 bit2 n2_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_1 n3_0 bit2_b n2_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_2 n3_1 bit2_b n2_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_2 n3_1 bit2 n2_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_3 n3_1 bit2 n2_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_3 n3_1 bit2_b n2_3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_4 n3_2 bit2_b n2_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_4 n3_2 bit2 n2_4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_5 n3_2 bit2 n2_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_5 n3_2 bit2_b n2_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_6 n3_3 bit2_b n2_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_6 n3_3 bit2 n2_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_7 n3_3 bit2 n2_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_7 n3_3 bit2_b n2_7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_8 n3_4 bit2_b n2_8 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_8 n3_4 bit2 n2_8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_9 n3_4 bit2 n2_9 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_9 n3_4 bit2_b n2_9 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_10 n3_5 bit2_b n2_10 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_10 n3_5 bit2 n2_10 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_11 n3_5 bit2 n2_11 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_11 n3_5 bit2_b n2_11 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_12 n3_6 bit2_b n2_12 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_12 n3_6 bit2 n2_12 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_13 n3_6 bit2 n2_13 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_13 n3_6 bit2_b n2_13 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_14 n3_7 bit2_b n2_14 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_14 n3_7 bit2 n2_14 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3_15 n3_7 bit2 n2_15 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3_15 n3_7 bit2_b n2_15 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tree level 4, code3
xn4_0 n4_0 bit3_b n3_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4_0 n4_0 bit3 n3_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4_1 n4_0 bit3 n3_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4_1 n4_0 bit3_b n3_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4_2 n4_1 bit3_b n3_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4_2 n4_1 bit3 n3_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4_3 n4_1 bit3 n3_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4_3 n4_1 bit3_b n3_3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4_4 n4_2 bit3_b n3_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4_4 n4_2 bit3 n3_4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4_5 n4_2 bit3 n3_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4_5 n4_2 bit3_b n3_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4_6 n4_3 bit3_b n3_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4_6 n4_3 bit3 n3_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4_7 n4_3 bit3 n3_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4_7 n4_3 bit3_b n3_7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tree level 5, code4
xn5_0 n5_0 bit4_b n4_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5_0 n5_0 bit4 n4_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5_1 n5_0 bit4 n4_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5_1 n5_0 bit4_b n4_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5_2 n5_1 bit4_b n4_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5_2 n5_1 bit4 n4_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5_3 n5_1 bit4 n4_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5_3 n5_1 bit4_b n4_3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tree level 6, code5
xn6_0 gate bit5_b n5_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp6_0 gate bit5 n5_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn6_1 gate bit5 n5_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp6_1 gate bit5_b n5_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xcw1 tune vss cparasitic c=20f
xcw2 gate vss cparasitic c=5f
xcw3 ibias vss cparasitic c=5f
.ends segloc_dac
