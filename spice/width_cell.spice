.subckt width_cell in_main_p in_main_n in_skip_p in_skip_n i_main i_skip band0 band1 out_p out_n vcc vss
* first stage loads
xr1 vcc mid_p vss rppd w=1u l=5.33u
* 150 mV at half current
xr2 vcc mid_n vss rppd w=1u l=5.33u
* gate oxide, steadier over corners than the mim
xm11 vss mid_p vss vss sg13_hv_nmos w=1.22u l=1.22u ad=0.35p as=0.35p pd=3.02u ps=3.02u
xm12 vss mid_n vss vss sg13_hv_nmos w=1.22u l=1.22u ad=0.35p as=0.35p pd=3.02u ps=3.02u

* interpolating pairs
xq1 mid_n in_main_p main vss npn13G2 Nx=1
xq2 mid_p in_main_n main vss npn13G2 Nx=1
xq3 mid_n in_skip_p skip vss npn13G2 Nx=1
xq4 mid_p in_skip_n skip vss npn13G2 Nx=1

* idle pairs, as in the line cells
xq5 mid_n vcc alt_main vss npn13G2 Nx=1
xq6 mid_p vcc alt_main vss npn13G2 Nx=1
xq7 mid_n vcc alt_skip vss npn13G2 Nx=1
xq8 mid_p vcc alt_skip vss npn13G2 Nx=1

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
* half the line cell's current, so the edges are slower and the pulse wider
xm3 tail_main i_main vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.6u ps=30.6u
xm4 tail_skip i_skip vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.6u ps=30.6u

* band capacitance
* switched gate oxide, which shrinks over the corners while the loads grow; a mim grew with them
xm21 band0_p mid_p band0_p vss sg13_hv_nmos w=1.02u l=1.02u ad=0.30p as=0.30p pd=2.62u ps=2.62u
xm22 band0_n mid_n band0_n vss sg13_hv_nmos w=1.02u l=1.02u ad=0.30p as=0.30p pd=2.62u ps=2.62u
xm5 band0_p band0 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* ron times the cap well below tD
xm6 band0_n band0 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm23 band1_p mid_p band1_p vss sg13_hv_nmos w=1.55u l=1.55u ad=0.45p as=0.45p pd=3.68u ps=3.68u
* about twice band0's step
xm24 band1_n mid_n band1_n vss sg13_hv_nmos w=1.55u l=1.55u ad=0.45p as=0.45p pd=3.68u ps=3.68u
xm7 band1_p band1 vss vss sg13_hv_nmos w=3u l=0.45u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xm8 band1_n band1 vss vss sg13_hv_nmos w=3u l=0.45u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xcw1 mid_p vss cparasitic c=2f
xcw2 mid_n vss cparasitic c=2f

* output stage, so no single load pole is long against the pulse
xr5 vcc out_p vss rppd w=1u l=5.33u
* 150 mV at half current
xr6 vcc out_n vss rppd w=1u l=5.33u
xm13 vss out_p vss vss sg13_hv_nmos w=1.22u l=1.22u ad=0.35p as=0.35p pd=3.02u ps=3.02u
* gate oxide, steadier over corners than the mim
xm14 vss out_n vss vss sg13_hv_nmos w=1.22u l=1.22u ad=0.35p as=0.35p pd=3.02u ps=3.02u
xq20 out_n mid_p buffer vss npn13G2 Nx=1
xq21 out_p mid_n buffer vss npn13G2 Nx=1
xm15 buffer i_main vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.6u ps=30.6u
* both bias nets, half current
xm16 buffer i_skip vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.6u ps=30.6u
* as in the first stage
xm25 out_band0_p out_p out_band0_p vss sg13_hv_nmos w=1.02u l=1.02u ad=0.30p as=0.30p pd=2.62u ps=2.62u
xm26 out_band0_n out_n out_band0_n vss sg13_hv_nmos w=1.02u l=1.02u ad=0.30p as=0.30p pd=2.62u ps=2.62u
xm17 out_band0_p band0 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm18 out_band0_n band0 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm27 out_band1_p out_p out_band1_p vss sg13_hv_nmos w=1.55u l=1.55u ad=0.45p as=0.45p pd=3.68u ps=3.68u
xm28 out_band1_n out_n out_band1_n vss sg13_hv_nmos w=1.55u l=1.55u ad=0.45p as=0.45p pd=3.68u ps=3.68u
xm19 out_band1_p band1 vss vss sg13_hv_nmos w=3u l=0.45u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xm20 out_band1_n band1 vss vss sg13_hv_nmos w=3u l=0.45u ad=0.87p as=0.87p pd=6.58u ps=6.58u
.ends
