.subckt mux_cell in_main_p in_main_n in_skip_p in_skip_n alt_main_p alt_main_n alt_skip_p alt_skip_n sel_p sel_n
+ i_main i_skip band0 band1 out_p out_n vcc vss
* loads
xr1 vcc out_p vss rppd w=1u l=4u
* 300 mV at 0.28 mA
xr2 vcc out_n vss rppd w=1u l=4u
* gate oxide, steadier over corners than the mim
xm11 vss out_p vss vss sg13_hv_nmos w=2.9u l=2.9u ad=0.84p as=0.84p pd=6.38u ps=6.38u
xm12 vss out_n vss vss sg13_hv_nmos w=2.9u l=2.9u ad=0.84p as=0.84p pd=6.38u ps=6.38u

* interpolating pairs
xq1 out_n in_main_p main vss npn13G2 Nx=1
xq2 out_p in_main_n main vss npn13G2 Nx=1
xq3 out_n in_skip_p skip vss npn13G2 Nx=1
xq4 out_p in_skip_n skip vss npn13G2 Nx=1

* launch pairs
xq5 out_n alt_main_p alt_main vss npn13G2 Nx=1
xq6 out_p alt_main_n alt_main vss npn13G2 Nx=1
xq7 out_n alt_skip_p alt_skip vss npn13G2 Nx=1
xq8 out_p alt_skip_n alt_skip vss npn13G2 Nx=1

* select pairs, sel high recirculates
xq9 main select tail_main vss npn13G2 Nx=1
xq10 alt_main deselect tail_main vss npn13G2 Nx=1
xq11 skip select tail_skip vss npn13G2 Nx=1
xq12 alt_skip deselect tail_skip vss npn13G2 Nx=1

* select level shift
xq13 vcc sel_p select vss npn13G2 Nx=1
xq14 vcc sel_n deselect vss npn13G2 Nx=1
* I0/20 a follower
xm1 select i_main vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm2 select i_skip vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm9 deselect i_main vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm10 deselect i_skip vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* tails
xm3 tail_main i_main vss vss sg13_hv_nmos w=40u l=1u ad=11.6p as=11.6p pd=80.6u ps=80.6u
* 1:1 with vtoi, long for matching
xm4 tail_skip i_skip vss vss sg13_hv_nmos w=40u l=1u ad=11.6p as=11.6p pd=80.6u ps=80.6u

* band capacitance
xc3 out_p band0_p cap_cmim w=3u l=3u
* about 9 % of d0
xc4 out_n band0_n cap_cmim w=3u l=3u
xm5 band0_p band0 vss vss sg13_hv_nmos w=10u l=0.45u ad=2.9p as=2.9p pd=20.6u ps=20.6u
* ron well below the load
xm6 band0_n band0 vss vss sg13_hv_nmos w=10u l=0.45u ad=2.9p as=2.9p pd=20.6u ps=20.6u
xc5 out_p band1_p cap_cmim w=4.5u l=4.5u
* twice band0
xc6 out_n band1_n cap_cmim w=4.5u l=4.5u
xm7 band1_p band1 vss vss sg13_hv_nmos w=20u l=0.45u ad=5.8p as=5.8p pd=40.6u ps=40.6u
xm8 band1_n band1 vss vss sg13_hv_nmos w=20u l=0.45u ad=5.8p as=5.8p pd=40.6u ps=40.6u
.ends
