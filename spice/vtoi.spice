.subckt vtoi vc i_main i_skip vcc vdd vss
* reference
* about 90 uA, tracks the rppd loads
xm1 bias bias vcc vcc sg13_hv_pmos w=40u l=1u ad=11.6p as=11.6p pd=80.6u ps=80.6u
xr1 bias vss vss rppd w=0.5u l=32.0u

* split tail
* 2 x 180 uA split tail
xm2 source_skip bias vcc vcc sg13_hv_pmos w=80u l=1u ad=23.2p as=23.2p pd=160.6u ps=160.6u
xm3 source_main bias vcc vcc sg13_hv_pmos w=80u l=1u ad=23.2p as=23.2p pd=160.6u ps=160.6u
* light degeneration, w moves over 0.35 to 0.85 V
xr2 source_skip source_main vss rppd w=1.0u l=0.5u

* steering pair
* wide, full steering near 0.3 and 0.9 V
xm4 i_skip vc source_skip vcc sg13_hv_pmos w=200.0u l=0.5u ad=58p as=58p pd=401u ps=401u
xm5 i_main center source_main vcc sg13_hv_pmos w=200.0u l=0.5u ad=58p as=58p pd=401u ps=401u

* weight limits
* i_skip's about 2 %, so the slow end reaches further; i_main's about 5 %
xm6 i_skip bias vcc vcc sg13_hv_pmos w=4.0u l=1u ad=2.32p as=2.32p pd=8.58u ps=8.58u
xm7 i_main bias vcc vcc sg13_hv_pmos w=10.0u l=1u ad=5.8p as=5.8p pd=40.6u ps=40.6u

* mid-range reference
* vdd/2 at 30 uA
xr3 vdd center vss rppd w=0.5u l=40u
xr4 center vss vss rppd w=0.5u l=40u

* bias net diodes
* 5:3 to the cell tails
xm8 i_main i_main vss vss sg13_hv_nmos w=66.7u l=1u ad=19.3p as=19.3p pd=134u ps=134u
xm9 i_skip i_skip vss vss sg13_hv_nmos w=66.7u l=1u ad=19.3p as=19.3p pd=134u ps=134u
.ends
