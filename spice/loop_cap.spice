.subckt loop_cap vc preset vdd vss
* loop capacitor
xc1 vc vss cap_cmim w=28.8u l=28.8u
xc2 vc vss cap_cmim w=28.8u l=28.8u
xc3 vc vss cap_cmim w=28.8u l=28.8u
xc4 vc vss cap_cmim w=28.8u l=28.8u

* preset to 0.30 v
xm1 preset_b preset vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xm2 preset_b preset vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm3 top preset_b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xr1 top tap vss rppd w=1u l=26.7u
xr2 tap vss vss rppd w=1u l=9.4u
xm4 vc preset tap vss sg13_lv_nmos w=6u l=0.2u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xcw1 vc vss cparasitic c=5f
xcw2 tap vss cparasitic c=2f
.ends loop_cap
