.subckt charge_pump up dn cp_en gear preset vc vdd vss
* bias
xr1 vbp0 vss vss rppd w=0.5u l=125u $ about 12 ua bias
xm1 vbp0 vbp0 vdd vdd sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ bias diode
xm2 vbn vbp0 vdd vdd sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 1:1 copy
xm3 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ sink diode

* identical slices: five on cp_en, two more with gear; while gear is low the gear slices steer their
* current to the replica node as an off pump does, so the bias and the replica carry the same load in
* both gears
xbase1 vc rep xs ys up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss charge_pump_slice $ five slices, 50 ua locked
xbase2 vc rep xs ys up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss charge_pump_slice
xbase3 vc rep xs ys up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss charge_pump_slice
xbase4 vc rep xs ys up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss charge_pump_slice
xbase5 vc rep xs ys up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss charge_pump_slice
xgear1 vc rep xs_gear ys_gear gear_up_vp gear_up_vn gear_up_rp gear_up_rn gear_dn_vp gear_dn_vn gear_dn_rp gear_dn_rn
+ vbp vbn vdd vss charge_pump_slice $ two slices, gear ratio 1.4
xgear2 vc rep xs_gear ys_gear gear_up_vp gear_up_vn gear_up_rp gear_up_rn gear_dn_vp gear_dn_vn gear_dn_rp gear_dn_rn
+ vbp vbn vdd vss charge_pump_slice
xcw1 xs vss cparasitic c=1f
xcw2 ys vss cparasitic c=1f
xcw4 xs_gear vss cparasitic c=0.4f $ two fifths of the base wires
xcw5 ys_gear vss cparasitic c=0.4f $ two fifths of the base wires
xcw3 vc vss cparasitic c=3f

* switch drive, two identical chains: the replica path opens only after
* the vc path has closed and closes before it opens (make before break);
* the slow delay keeps it partly on through the short pulses at lock
xm30n up_g up up_x1 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm30m up_x1 cp_en vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm30p up_g up vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm30q up_g cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm31n dn_g dn dn_x1 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm31m dn_x1 cp_en vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm31p dn_g dn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm31q dn_g cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand with cp_en
xm32n up_u up_g vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.2175p as=0.2175p pd=2.08u ps=2.08u $ inverter, drives both groups
xm32p up_u up_g vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ inverter, drives both groups
xm32a up_d1 up_u vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ overlap delay
xm32b up_d1 up_u vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ overlap delay
xm32c up_d up_d1 vss vss sg13_lv_nmos w=0.45u l=0.13u ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ overlap delay, drives both groups
xm32d up_d up_d1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.2175p as=0.2175p pd=2.08u ps=2.08u $ overlap delay, drives both groups
xm33n dn_u dn_g vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.2175p as=0.2175p pd=2.08u ps=2.08u $ inverter, drives both groups
xm33p dn_u dn_g vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ inverter, drives both groups
xm33a dn_d1 dn_u vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ overlap delay
xm33b dn_d1 dn_u vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ overlap delay
xm33c dn_d dn_d1 vss vss sg13_lv_nmos w=0.45u l=0.13u ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ overlap delay, drives both groups
xm33d dn_d dn_d1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.2175p as=0.2175p pd=2.08u ps=2.08u $ overlap delay, drives both groups
xm34n up_vp up_u vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nor: vc path on
xm34m up_vp up_d vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nor: vc path on
xm34p up_vp up_u up_x2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ nor: vc path on
xm34q up_x2 up_d vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ nor: vc path on
xm34a up_vn up_vp vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nmos half of vc path
xm34b up_vn up_vp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ nmos half of vc path
xm35n dn_vp dn_u vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nor: vc path on
xm35m dn_vp dn_d vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nor: vc path on
xm35p dn_vp dn_u dn_x2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ nor: vc path on
xm35q dn_x2 dn_d vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ nor: vc path on
xm35a dn_vn dn_vp vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nmos half of vc path
xm35b dn_vn dn_vp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ nmos half of vc path
xm36n up_rn up_u up_x3 vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ nand: replica path off
xm36m up_x3 up_d vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ nand: replica path off
xm36p up_rn up_u vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand: replica path off
xm36q up_rn up_d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand: replica path off
xm36a up_rp up_rn vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ pmos half of replica path
xm36b up_rp up_rn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ pmos half of replica path
xm37n dn_rn dn_u dn_x3 vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ nand: replica path off
xm37m dn_x3 dn_d vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ nand: replica path off
xm37p dn_rn dn_u vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand: replica path off
xm37q dn_rn dn_d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand: replica path off
xm37a dn_rp dn_rn vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ pmos half of replica path
xm37b dn_rp dn_rn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ pmos half of replica path

* gear slices' drive: the base chain's last stage at two fifths, on the same up_u, up_d, dn_u and
* dn_d, with gear in series, so both groups switch alike; with gear low the gear slices hold their
* replica path on and their vc path off
xm44n gear_up_vp up_u gear_up_x1 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ vc path on, two fifths with gear in series
xm44m gear_up_vp up_d gear_up_x1 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ vc path on, two fifths with gear in series
xm44g gear_up_x1 gear vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ vc path on, two fifths with gear in series
xm44p gear_up_vp up_u gear_up_x2 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ vc path on, two fifths
xm44q gear_up_x2 up_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ vc path on, two fifths
xm44h gear_up_vp gear vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ holds the vc path off
xm44a gear_up_vn gear_up_vp vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ nmos half of vc path, two fifths
xm44b gear_up_vn gear_up_vp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ nmos half of vc path, two fifths
xm46n gear_up_rn up_u gear_up_x3 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ replica path off, three in series
xm46m gear_up_x3 up_d gear_up_x4 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ replica path off, three in series
xm46g gear_up_x4 gear vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ replica path off, three in series
xm46p gear_up_rn up_u vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ replica path off, two fifths
xm46q gear_up_rn up_d vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ replica path off, two fifths
xm46h gear_up_rn gear vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ holds the replica path on
xm46a gear_up_rp gear_up_rn vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ pmos half of replica path, two fifths
xm46b gear_up_rp gear_up_rn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ pmos half of replica path, two fifths
xm45n gear_dn_vp dn_u gear_dn_x1 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ vc path on, two fifths with gear in series
xm45m gear_dn_vp dn_d gear_dn_x1 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ vc path on, two fifths with gear in series
xm45g gear_dn_x1 gear vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ vc path on, two fifths with gear in series
xm45p gear_dn_vp dn_u gear_dn_x2 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ vc path on, two fifths
xm45q gear_dn_x2 dn_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ vc path on, two fifths
xm45h gear_dn_vp gear vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ holds the vc path off
xm45a gear_dn_vn gear_dn_vp vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ nmos half of vc path, two fifths
xm45b gear_dn_vn gear_dn_vp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ nmos half of vc path, two fifths
xm47n gear_dn_rn dn_u gear_dn_x3 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ replica path off, three in series
xm47m gear_dn_x3 dn_d gear_dn_x4 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ replica path off, three in series
xm47g gear_dn_x4 gear vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ replica path off, three in series
xm47p gear_dn_rn dn_u vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ replica path off, two fifths
xm47q gear_dn_rn dn_d vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ replica path off, two fifths
xm47h gear_dn_rn gear vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ holds the replica path on
xm47a gear_dn_rp gear_dn_rn vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ pmos half of replica path, two fifths
xm47b gear_dn_rp gear_dn_rn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ pmos half of replica path, two fifths

* replica loop: a trim current into the up mirror moves until the always-on replica branch's node
* balance sits at vc, where one slice's up and dn currents match; an nmos and a pmos pair in parallel
* cover vc from 0.35 to 0.85 v. It watches balance, not rep, which the buffer below holds at vc, so
* one-sided pulses leave the trim alone
xm26 vbp vbp vdd vdd sg13_lv_pmos w=4.8u l=0.5u ad=1.392p as=1.392p pd=10.18u ps=10.18u $ up mirror, 1:1 of each slice
xm27 vbp vbn vss vss sg13_lv_nmos w=1.25u l=1u ad=0.3625p as=0.3625p pd=3.08u ps=3.08u $ fixed sink of the up mirror
xm28 vbp ctl vss vss sg13_lv_nmos w=0.55u l=5u ad=0.1595p as=0.1595p pd=1.68u ps=1.68u $ trim part
xm16 tn vbn vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ tail, trim gain at low vc
xm17 na vc tn vss sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ input pair
xm18 ctl balance tn vss sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ input pair
xm19 na na vdd vdd sg13_lv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ mirror load
xm20 ctl na vdd vdd sg13_lv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ mirror load
xm21 tp vbp0 vdd vdd sg13_lv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ tail, trim gain at low vc
xm22 pa vc tp vdd sg13_lv_pmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ input pair
xm23 ctl balance tp vdd sg13_lv_pmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ input pair
xm24 pa pa vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ mirror load
xm25 ctl pa vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ mirror load
xr2 ctl cz vss rppd w=0.5u l=100u $ sets the loop zero
xc1 cz vss cap_cmim w=31.6u l=31.6u $ 1.5 pf, dominant pole
xc2 rep vss cap_cmim w=36.5u l=36.5u $ 2 pf, holds rep during pulses

* always-on replica branch: one slice's up source and dn sink in series through on switches like the
* slices', so balance sits at vc when the up and dn currents match
xm50 balance_up vbp vdd vdd sg13_lv_pmos w=4.8u l=0.5u ad=1.392p as=1.392p pd=10.18u ps=10.18u $ 1:1 slice up source
xm51 balance vss balance_up vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ on switch, as xm6
xm51b balance vdd balance_up vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ on switch, as xm6b
xm52 balance vss balance_dn vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ on switch, as xm8
xm52b balance vdd balance_dn vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ on switch, as xm8b
xm53 balance_dn vbn vss vss sg13_lv_nmos w=2.15u l=1u ad=0.6235p as=0.6235p pd=4.88u ps=4.88u $ 1:1 slice dn sink
xc3 balance vss cap_cmim w=13.9u l=13.9u $ 0.29 pf, 2 pf over seven slices: the trim loop's pole as on rep

* dump node buffer: rep follows vc through a two-stage amplifier, so the off-state currents' imbalance
* during a one-sided pulse (about 9 ua average at 1 ns a period in acquisition) comes from the buffer
* and not from vc through the overlapping switches; an nmos and a pmos pair in parallel cover vc from
* 0.28 to 0.85 v and sum on drive. The nmos pair folds into pmos cascodes: a pmos mirror load would hold
* its drains one pmos vsg under vdd, in triode at vc 0.85 v with vdd 1.14 v. drive feeds an nmos sink at
* the fold mirror's current density, so drive sits at the mirror's level and the fold adds no offset
xm60 main_nmos_tail vbn vss vss sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ tail, as the bias
xm61 fold_vc vc main_nmos_tail vss sg13_lv_nmos w=8u l=4u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ input pair, low offset
xm62 fold_rep rep main_nmos_tail vss sg13_lv_nmos w=8u l=4u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ input pair, low offset
xm88 fold_bias fold_bias vdd vdd sg13_lv_pmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ fold bias, low density
xm89 fold_bias vbn vss vss sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ fold bias sink, as the bias
xm63 fold_rep fold_bias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=4.64p as=4.64p pd=17.16u ps=17.16u $ fold source, about twice the tail
xm64 fold_vc fold_bias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=4.64p as=4.64p pd=17.16u ps=17.16u $ fold source, about twice the tail
xm86 cascode_bias cascode_bias vdd vdd sg13_lv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ cascode bias, fold sources in saturation
xm87 cascode_bias vbn vss vss sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ cascode bias sink, as the bias
xm82 fold_mirror cascode_bias fold_rep vdd sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ fold cascode
xm83 drive cascode_bias fold_vc vdd sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ fold cascode
xm84 fold_mirror fold_mirror vss vss sg13_lv_nmos w=6u l=4u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ fold mirror
xm85 drive fold_mirror vss vss sg13_lv_nmos w=6u l=4u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ fold mirror
xm65 main_pmos_tail vbp0 vdd vdd sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ tail, as the bias
xm66 drive vc main_pmos_tail vdd sg13_lv_pmos w=16u l=2u ad=4.64p as=4.64p pd=32.58u ps=32.58u $ input pair, low offset
xm67 main_pmos_mirror rep main_pmos_tail vdd sg13_lv_pmos w=16u l=2u ad=4.64p as=4.64p pd=32.58u ps=32.58u $ input pair, low offset
xm68 main_pmos_mirror main_pmos_mirror vss vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ mirror load, near drive's level
xm69 drive main_pmos_mirror vss vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ mirror load, near drive's level
* in fingers: a single pmos finger over about 16 um takes a higher threshold in the kit's model (0.47 v
* at 32 um against 0.35 v at 8 um, tt)
xm70 rep fold_bias vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=9.28p as=9.28p pd=34.32u ps=34.32u $ output source, about 40 ua
xm71 rep drive vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=4.64p as=4.64p pd=17.16u ps=17.16u $ output sink, the fold mirror's density at 40 ua

* fast helper beside the buffer: a one-stage amplifier with an nmos and a pmos half, whose larger
* transconductance returns rep to vc between pulses; its offset current is the buffer's to carry
xm72 helper_nmos_tail vbn vss vss sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ tail, four times bias
xm73 helper_nmos_mirror vc helper_nmos_tail vss sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ input pair
xm74 rep rep helper_nmos_tail vss sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ input pair
xm75 helper_nmos_mirror helper_nmos_mirror vdd vdd sg13_lv_pmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u $ mirror load, low density
xm76 rep helper_nmos_mirror vdd vdd sg13_lv_pmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u $ mirror load, low density
xm77 helper_pmos_tail vbp0 vdd vdd sg13_lv_pmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ tail, four times bias
xm78 helper_pmos_mirror vc helper_pmos_tail vdd sg13_lv_pmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u $ input pair
xm79 rep rep helper_pmos_tail vdd sg13_lv_pmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u $ input pair
xm80 helper_pmos_mirror helper_pmos_mirror vss vss sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ mirror load, low density
xm81 rep helper_pmos_mirror vss vss sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ mirror load, low density
* the main amplifier's compensation
xc4 drive drive_zero cap_cmim w=31.6u l=31.6u $ 1.5 pf miller, slow main loop
xr3 drive_zero rep vss rppd w=1u l=8u $ about 2 kohm, zero

* replica loop preset: while the loop capacitor presets vc, rep and balance are tied to vc and the
* compensation net to a trim copy at the trim's running current, so the loop leaves each preset near its
* balance; from zero the amplifier's 1 ua output took over a microsecond to bring the trim gate up
xm40n preset_b preset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ preset inverter
xm40p preset_b preset vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ preset inverter
xm41 ctl_ref vbp0 vdd vdd sg13_lv_pmos w=5.2u l=1u ad=1.508p as=1.508p pd=10.98u ps=10.98u $ eight times the trim's 2.7 ua at tt
xm42 ctl_ref ctl_ref vss vss sg13_lv_nmos w=4.4u l=5u ng=8 ad=1.276p as=1.276p pd=10.58u ps=10.58u $ eight trim devices, fingers as wide as the trim
* rep to vc: an nmos alone, since vc sits near 0.3 V under preset; with a pmos beside it the capacitance
* deck at ff stopped on a time step too small with the switch off
xm43 rep preset vc vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ rep to vc
xm43b balance preset vc vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ balance to vc
xm48n ctl preset ctl_ref vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ trim gate to its copy
xm48p ctl preset_b ctl_ref vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ trim gate to its copy
xm49n cz preset ctl_ref vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ compensation net to the copy
xm49p cz preset_b ctl_ref vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ compensation net to the copy
.ends charge_pump

* one slice: a 10 ua source pair and its four steering switches; off-state current goes to the
* replica node, and up and dn use the same devices and the same drive, so their charges match
.subckt charge_pump_slice vc rep xs ys up_vp up_vn up_rp up_rn dn_vp dn_vn dn_rp dn_rn vbp vbn vdd vss
xm4 ys vbn vss vss sg13_lv_nmos w=2.15u l=1u ad=0.6235p as=0.6235p pd=4.88u ps=4.88u $ 10 ua; five give the 8.3 um sink's current
xm5 xs vbp vdd vdd sg13_lv_pmos w=4.8u l=0.5u ad=1.392p as=1.392p pd=10.18u ps=10.18u $ 10 ua, 1:1 of the up mirror
xm6 vc up_vp xs vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ up to vc; pmos and nmos widths set the static charge
xm6b vc up_vn xs vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ up to vc, low vc
xm7 rep up_rp xs vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ up to replica
xm7b rep up_rn xs vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ up to replica, low vc
xm8 vc dn_vp ys vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ dn to vc; as the up switch
xm8b vc dn_vn ys vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ dn to vc, low vc
xm9 rep dn_rp ys vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ dn to replica
xm9b rep dn_rn ys vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ dn to replica, low vc
.ends charge_pump_slice
