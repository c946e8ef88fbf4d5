.subckt charge_pump up dn cp_en gear vc vdd vss
* bias
xr1 vbp0 vss vss rppd w=0.5u l=125u $ about 12 ua bias
xm1 vbp0 vbp0 vdd vdd sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bias diode
xm2 vbn vbp0 vdd vdd sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 1:1 copy
xm3 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ sink diode

* seven identical slices on one switch drive: five on cp_en, two more with gear, which switches the
* two gear slices' current sources and their vc side; with gear low their switches still run with no
* current behind them, and their charge went to vc and took the static error at ff over 25 ps, so
* their vc side then sits on rep instead
xbase1 vc rep up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss charge_pump_slice $ 10 ua each
xbase2 vc rep up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss charge_pump_slice $ 10 ua each
xbase3 vc rep up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss charge_pump_slice $ 10 ua each
xbase4 vc rep up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss charge_pump_slice $ 10 ua each
xbase5 vc rep up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss charge_pump_slice $ 10 ua each
xgear1 gear_vc rep up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn gear_vbp gear_vbn vdd vss charge_pump_slice $ gear ratio 7/5
xgear2 gear_vc rep up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn gear_vbp gear_vbn vdd vss charge_pump_slice $ gear ratio 7/5
xcw3 vc vss cparasitic c=3f
xm68 vc gear_b gear_vc vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=4.64p as=2.32p pd=17.16u ps=8.58u $ gear slices to vc; wide, since its resistance lowers their share of the slope
xm69 vc gear gear_vc vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=1.16p pd=9.16u ps=4.58u $ gear slices to vc; wide, since its resistance lowers their share of the slope
xm70 rep gear gear_vc vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ gear slices' switch charge to rep with gear low
xm71 rep gear_b gear_vc vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ gear slices' switch charge to rep with gear low

* gear: the gear slices' source gates pass to the bias, or go to the rail to turn the sources off
xm60 gear_b gear vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ gear inverter
xm61 gear_b gear vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ gear inverter
xm62 gear_vbp gear vbp vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ passes the up bias
xm63 gear_vbp gear_b vbp vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ passes the up bias
xm64 gear_vbp gear vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ up sources off
xm65 gear_vbn gear vbn vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ passes the down bias
xm66 gear_vbn gear_b vbn vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ passes the down bias
xm67 gear_vbn gear_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ down sources off

* switch drive, two identical chains: the replica path opens only after
* the vc path has closed and closes before it opens (make before break);
* the slow delay keeps it partly on through the short pulses at lock;
* the last stages drive all seven slices
xm30n up_g up up_x1 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm30m up_x1 cp_en vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm30p up_g up vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm30q up_g cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm31n dn_g dn dn_x1 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm31m dn_x1 cp_en vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm31p dn_g dn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm31q dn_g cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm32n up_u up_g vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.2175p as=0.2175p pd=2.08u ps=2.08u $ inverter
xm32p up_u up_g vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ inverter
xm32a up_d1 up_u vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ overlap delay
xm32b up_d1 up_u vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ overlap delay
xm32c up_d up_d1 vss vss sg13_lv_nmos w=0.45u l=0.13u ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ overlap delay
xm32d up_d up_d1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.2175p as=0.2175p pd=2.08u ps=2.08u $ overlap delay
xm33n dn_u dn_g vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.2175p as=0.2175p pd=2.08u ps=2.08u $ inverter
xm33p dn_u dn_g vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ inverter
xm33a dn_d1 dn_u vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ overlap delay
xm33b dn_d1 dn_u vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ overlap delay
xm33c dn_d dn_d1 vss vss sg13_lv_nmos w=0.45u l=0.13u ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ overlap delay
xm33d dn_d dn_d1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.2175p as=0.2175p pd=2.08u ps=2.08u $ overlap delay
xm34n up_vp up_u vss vss sg13_lv_nmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ nor: vc path on, seven slices
xm34m up_vp up_d vss vss sg13_lv_nmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ nor: vc path on, seven slices
xm34p up_vp up_u up_x2 vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ nor: vc path on, seven slices
xm34q up_x2 up_d vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ nor: vc path on, seven slices
xm34a up_vn up_vp vss vss sg13_lv_nmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ nmos half of vc path, seven slices
xm34b up_vn up_vp vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ nmos half of vc path, seven slices
xm35n dn_vp dn_u vss vss sg13_lv_nmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ nor: vc path on, seven slices
xm35m dn_vp dn_d vss vss sg13_lv_nmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ nor: vc path on, seven slices
xm35p dn_vp dn_u dn_x2 vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ nor: vc path on, seven slices
xm35q dn_x2 dn_d vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ nor: vc path on, seven slices
xm35a dn_vn dn_vp vss vss sg13_lv_nmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ nmos half of vc path, seven slices
xm35b dn_vn dn_vp vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ nmos half of vc path, seven slices
xm36n up_rn up_u up_x3 vss sg13_lv_nmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ nand: replica path off, seven slices
xm36m up_x3 up_d vss vss sg13_lv_nmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ nand: replica path off, seven slices
xm36p up_rn up_u vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ nand: replica path off, seven slices
xm36q up_rn up_d vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ nand: replica path off, seven slices
xm36a up_rp up_rn vss vss sg13_lv_nmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ pmos half of replica path, seven slices
xm36b up_rp up_rn vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ pmos half of replica path, seven slices
xm37n dn_rn dn_u dn_x3 vss sg13_lv_nmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ nand: replica path off, seven slices
xm37m dn_x3 dn_d vss vss sg13_lv_nmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ nand: replica path off, seven slices
xm37p dn_rn dn_u vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ nand: replica path off, seven slices
xm37q dn_rn dn_d vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ nand: replica path off, seven slices
xm37a dn_rp dn_rn vss vss sg13_lv_nmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ pmos half of replica path, seven slices
xm37b dn_rp dn_rn vdd vdd sg13_lv_pmos w=2.8u l=0.13u ad=0.812p as=0.812p pd=6.18u ps=6.18u $ pmos half of replica path, seven slices

* replica loop: a trim current into the up mirror moves until rep sits at vc;
* an nmos and a pmos pair in parallel cover vc from 0.35 to 0.85 v
xm26 vbp vbp vdd vdd sg13_lv_pmos w=4.8u l=0.5u ad=1.392p as=1.392p pd=10.18u ps=10.18u $ up mirror, 1:1 of each slice
xm27 vbp vbn vss vss sg13_lv_nmos w=1.25u l=1u ad=0.3625p as=0.3625p pd=3.08u ps=3.08u $ fixed sink of the up mirror
xm28 vbp ctl vss vss sg13_lv_nmos w=0.55u l=5u ad=0.1595p as=0.1595p pd=1.68u ps=1.68u $ trim part
xm16 tn vbn vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ tail, trim gain at low vc
xm17 na vc tn vss sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ input pair
xm18 ctl rep tn vss sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ input pair
xm19 na na vdd vdd sg13_lv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ mirror load
xm20 ctl na vdd vdd sg13_lv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ mirror load
xm21 tp vbp0 vdd vdd sg13_lv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ tail, trim gain at low vc
xm22 pa vc tp vdd sg13_lv_pmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ input pair
xm23 ctl rep tp vdd sg13_lv_pmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ input pair
xm24 pa pa vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ mirror load
xm25 ctl pa vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ mirror load
xr2 ctl cz vss rppd w=0.5u l=100u $ sets the loop zero
xc1 cz vss cap_cmim w=31.6u l=31.6u $ 1.5 pf, dominant pole
xc2 rep vss cap_cmim w=51.6u l=51.6u $ 4 pf, holds rep during pulses; at 2 pf rep moved with seven slices, so each slice's slope fell
.ends charge_pump

* one slice: a 10 ua source pair and its four steering switches; off-state current goes to the
* replica node, and up and dn use the same devices and the same drive, so their charges match
.subckt charge_pump_slice vc rep up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss
xm4 ys vbn vss vss sg13_lv_nmos w=2.15u l=1u ad=0.6235p as=0.6235p pd=4.88u ps=4.88u $ 10 ua
xm5 xs vbp vdd vdd sg13_lv_pmos w=4.8u l=0.5u ad=1.392p as=1.392p pd=10.18u ps=10.18u $ 10 ua, 1:1 of the up mirror
xm6 vc up_vp xs vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ up to vc; pmos and nmos widths set the static charge
xm6b vc up_vn xs vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ up to vc, low vc
xm7 rep up_rp xs vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ up to replica
xm7b rep up_rn xs vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ up to replica, low vc
xm8 vc dn_vp ys vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ dn to vc; as the up switch
xm8b vc dn_vn ys vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ dn to vc, low vc
xm9 rep dn_rp ys vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ dn to replica
xm9b rep dn_rn ys vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ dn to replica, low vc
xcw1 xs vss cparasitic c=0.2f $ source wire
xcw2 ys vss cparasitic c=0.2f $ source wire
.ends charge_pump_slice
