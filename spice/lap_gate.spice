.subckt lap_gate in_p in_n en_p en_n out_p out_n vcc vss

* bias
xrb vcc nb vss rppd w=0.5u l=125u
* 22 uA reference
xmb nb nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* in shifted down for the latch clock
xqc1 vcc in_p ck_p vss npn13G2 Nx=1
xqc2 vcc in_n ck_n vss npn13G2 Nx=1
* 20 uA followers
xmc1 ck_p nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmc2 ck_n nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* clock delay stage, loads hung one vbe below vcc
xqd0 vcc delay_base dtop vss npn13G2 Nx=1
* base through a resistor, a tied base leaves the collector node singular
xrd0 vcc delay_base vss rppd w=0.5u l=2u
xqd1 ckd_n ck_p dt vss npn13G2 Nx=1
xqd2 ckd_p ck_n dt vss npn13G2 Nx=1
* 300 mV at 40 uA, slow on purpose
xrd1 dtop ckd_p vss rppd w=0.5u l=14.3u
xrd2 dtop ckd_n vss rppd w=0.5u l=14.3u
* 40 uA delay tail
xmd dt nb vss vss sg13_hv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* enable latch, open while in is low
* its clock comes late, so accept settles first after a launch_skip edge
xql1 track ckd_n lt vss npn13G2 Nx=1
xql2 hold ckd_p lt vss npn13G2 Nx=1
xql3 h_n en_p track vss npn13G2 Nx=1
xql4 h_p en_n track vss npn13G2 Nx=1
xql5 h_n h_p hold vss npn13G2 Nx=1
xql6 h_p h_n hold vss npn13G2 Nx=1
* 300 mV at 150 uA
xrl1 vcc h_p vss rppd w=1u l=7.4u
xrl2 vcc h_n vss rppd w=1u l=7.4u
* 150 uA latch tail
xml lt nb vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.58u ps=30.58u

* held enable shifted down
xqf1 vcc h_p q_p vss npn13G2 Nx=1
xqf2 vcc h_n q_n vss npn13G2 Nx=1
* 20 uA followers
xmf1 q_p nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmf2 q_n nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* and gate, in on top for the short path
xqa1 pass q_p at vss npn13G2 Nx=1
xqa2 cascode q_n at vss npn13G2 Nx=1
* cascode, base at vcc like the upper pair's high input: keeps the lower pair under 1.6 V
xqa5 out_p vcc cascode vss npn13G2 Nx=1
xqa3 out_n in_p pass vss npn13G2 Nx=1
xqa4 out_p in_n pass vss npn13G2 Nx=1
* 300 mV at 150 uA
xra1 vcc out_p vss rppd w=1u l=7.4u
xra2 vcc out_n vss rppd w=1u l=7.4u
* 150 uA gate tail
xma at nb vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.58u ps=30.58u

* wires
xcw1 ck_p vss cparasitic c=1f
xcw2 ck_n vss cparasitic c=1f
xcw7 ckd_p vss cparasitic c=1f
xcw8 ckd_n vss cparasitic c=1f
xcw3 h_p vss cparasitic c=1.5f
xcw4 h_n vss cparasitic c=1.5f
xcw5 q_p vss cparasitic c=1f
xcw6 q_n vss cparasitic c=1f
.ends lap_gate
