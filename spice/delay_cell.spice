.subckt delay_cell in_main_p in_main_n in_skip_p in_skip_n i_main i_skip band0 band1 out_p out_n vcc vss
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

* launch pairs of mux_cell, idle
xq5 out_n vcc alt_main vss npn13G2 Nx=1
xq6 out_p vcc alt_main vss npn13G2 Nx=1
xq7 out_n vcc alt_skip vss npn13G2 Nx=1
xq8 out_p vcc alt_skip vss npn13G2 Nx=1

* select pairs held at recirculate
xq9 main select tail_main vss npn13G2 Nx=1
xq10 alt_main deselect tail_main vss npn13G2 Nx=1
xq11 skip select tail_skip vss npn13G2 Nx=1
xq12 alt_skip deselect tail_skip vss npn13G2 Nx=1

* select level, one vbe below vcc
* base fed through a load like sel_p; a base tied to the collector leaves the collector node singular
xr4 vcc select_base vss rppd w=1u l=4u
xq13 vcc select_base select vss npn13G2 Nx=1
xr3 select deselect vss rppd w=0.5u l=21u
* 0.3 V, like sel_n
xm1 deselect i_main vss vss sg13_hv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* I0/10 together
xm2 deselect i_skip vss vss sg13_hv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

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
