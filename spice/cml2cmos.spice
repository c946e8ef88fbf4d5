.subckt cml2cmos in_p in_n out vcc vdd vss
* bias
xr1 vcc nb vss rppd w=0.5u l=138u $ 25 ua reference
xm1 nb nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ reference diode

* level shift: follower and diode take the inputs down two vbe
xq1 vcc in_p ep vss npn13G2 Nx=1 $ follower, vce below 1 v
xq2 vcc in_n en vss npn13G2 Nx=1 $ follower, vce below 1 v
xq3 ep ep lp vss npn13G2 Nx=1 $ diode drop
xq4 en en ln vss npn13G2 Nx=1 $ diode drop
xm2 lp nb vss vss sg13_hv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 50 ua sink
xm3 ln nb vss vss sg13_hv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 50 ua sink
xcw1 lp vss cparasitic c=1f
xcw2 ln vss cparasitic c=1f

* comparator on vdd, inputs 0.4 to 1.1 v over corners
xm4 t nb vss vss sg13_hv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ tail from the vcc reference
xm5 d lp t vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ input pair
xm6 o1 ln t vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ input pair
xm7 d d vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ mirror load
xm8 o1 d vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ mirror load
xm9n o2 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ restores the edge
xm9p o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ restores the edge
xm10n out o2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ drives the pfd
xm10p out o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ drives the pfd
.ends cml2cmos
