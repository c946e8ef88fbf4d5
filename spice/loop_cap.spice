.subckt loop_cap vc preset search band0 band1 vdd vss
* band 3 has every unit on vc, seven of the old units, for beta 0.10 at tt; band 0 keeps 0.70 of that, the
* least that holds the missing-reference step to 60 mV in the acquisition gear at ff, and so lifts beta at ss,
* where the search picks band 0 with less line gain, from 0.035 to about 0.05; bands 1 and 2 lie evenly between
xc1 vc vss cap_cmim w=28.8u l=28.8u
xc2 vc vss cap_cmim w=28.8u l=28.8u
xc3 vc vss cap_cmim w=28.8u l=28.8u
xc4 vc vss cap_cmim w=28.8u l=28.8u
xc5 vc vss cap_cmim w=25.76u l=25.76u $ trims band 3 to seven units
xc6 unit0 vss cap_cmim w=24.66u l=24.66u $ band0's unit
xc7 unit1 vss cap_cmim w=24.66u l=24.66u $ band1's two units
xc8 unit1 vss cap_cmim w=24.66u l=24.66u

* a unit off is held at the search level, where vc sits whenever the band changes, so it joins vc with no charge;
* the switches see no band change outside the search and the preset
xi0 band0_b band0 vdd vss loop_cap_inverter
xi1 band1_b band1 vdd vss loop_cap_inverter
xn0 vc band0 unit0 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ low vc side
xp0 vc band0_b unit0 vdd sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ high vc side
xk0 unit0 band0_b search_tap vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ parks unit off
xn1 vc band1 unit1 vss sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ twice band0's switch
xp1 vc band1_b unit1 vdd sg13_lv_pmos w=16u l=0.13u ad=4.64p as=4.64p pd=32.58u ps=32.58u $ twice band0's switch
xk1 unit1 band1_b search_tap vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ parks unit off

* divider on during either preset
xm1 preset_b preset vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xm5 preset_b search vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xm2 preset_b preset pull vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm6 pull search vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm3 top preset_b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* the search level sits inside the range by the delay's temperature drift
xr1 top search_tap vss rppd w=1u l=23.5u
xr3 search_tap tap vss rppd w=1u l=3.2u
xr2 tap vss vss rppd w=1u l=9.4u
* preset to 0.30 v, search to about 0.40 v
xm4 vc preset tap vss sg13_lv_nmos w=6u l=0.2u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm9 vc search search_tap vss sg13_lv_nmos w=6u l=0.2u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xcw1 vc vss cparasitic c=5f
xcw2 tap vss cparasitic c=2f
xcw3 search_tap vss cparasitic c=2f
xcw4 unit0 vss cparasitic c=3f
xcw5 unit1 vss cparasitic c=3f
.ends loop_cap

.subckt loop_cap_inverter out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends loop_cap_inverter
