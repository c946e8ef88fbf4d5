.subckt loop_cap vc preset search vdd vss
* loop capacitor, about 9 pf on vc with its loads
* seven units for beta 0.10 at tt on the running line's gain of 10.2 to 10.5 ns/V;
* nine units gave 11.36 pf and beta 0.081 (model bench at tt)
xc1 vc vss cap_cmim w=28.8u l=28.8u
xc2 vc vss cap_cmim w=28.8u l=28.8u
xc3 vc vss cap_cmim w=28.8u l=28.8u
xc4 vc vss cap_cmim w=28.8u l=28.8u
xc5 vc vss cap_cmim w=28.8u l=28.8u
xc6 vc vss cap_cmim w=28.8u l=28.8u
xc7 vc vss cap_cmim w=28.8u l=28.8u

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
.ends loop_cap
