.subckt lap_counter_shift in_p in_n out_p out_n nb vcc vss
xq1 vcc in_p out_p vss npn13G2 Nx=1
xq2 vcc in_n out_n vss npn13G2 Nx=1
* 30 uA, up to six bases
xm1 out_p nb vss vss sg13_hv_nmos w=3u l=1u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xm2 out_n nb vss vss sg13_hv_nmos w=3u l=1u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xcw1 out_p vss cparasitic c=2f
xcw2 out_n vss cparasitic c=2f
.ends lap_counter_shift

.subckt lap_counter_light_shift in_p in_n out_p out_n nb vcc vss
xq1 vcc in_p out_p vss npn13G2 Nx=1
xq2 vcc in_n out_n vss npn13G2 Nx=1
* 10 uA, two bases off the short paths
xm1 out_p nb vss vss sg13_hv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm2 out_n nb vss vss sg13_hv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xcw1 out_p vss cparasitic c=2f
xcw2 out_n vss cparasitic c=2f
.ends lap_counter_light_shift

.subckt lap_counter_clock in_p in_n out_p out_n nb vcc vss
xq1 vcc in_p out_p vss npn13G2 Nx=1
xq2 vcc in_n out_n vss npn13G2 Nx=1
* 100 uA, sixteen clock bases
xm1 out_p nb vss vss sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xm2 out_n nb vss vss sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
.ends lap_counter_clock

.subckt lap_counter_latch d_p d_n ck_p ck_n q_p q_n nb vcc vss
* open while ck is high
xq1 track ck_p tail vss npn13G2 Nx=1
xq2 hold ck_n tail vss npn13G2 Nx=1
xq3 q_n d_p track vss npn13G2 Nx=1
xq4 q_p d_n track vss npn13G2 Nx=1
xq5 q_n q_p hold vss npn13G2 Nx=1
xq6 q_p q_n hold vss npn13G2 Nx=1
* 300 mV at 100 uA
xr1 vcc q_p vss rppd w=1u l=11.4u
xr2 vcc q_n vss rppd w=1u l=11.4u
* 100 uA tail
xm1 tail nb vss vss sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xcw1 q_p vss cparasitic c=2f
xcw2 q_n vss cparasitic c=2f
.ends lap_counter_latch

.subckt lap_counter_rlatch d_p d_n ck_p ck_n q_p q_n rst nb vcc vss
* open while ck is high
xq1 track ck_p tail vss npn13G2 Nx=1
xq2 hold ck_n tail vss npn13G2 Nx=1
xq3 q_n d_p track vss npn13G2 Nx=1
xq4 q_p d_n track vss npn13G2 Nx=1
xq5 q_n q_p hold vss npn13G2 Nx=1
xq6 q_p q_n hold vss npn13G2 Nx=1
* rst at vcc takes the whole tail, q low
* a mos here, since an npn13G2 from q_p to tail would bear two vbe and more
xm2 q_p rst tail vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* 300 mV at 100 uA
xr1 vcc q_p vss rppd w=1u l=11.4u
xr2 vcc q_n vss rppd w=1u l=11.4u
* 100 uA tail
xm1 tail nb vss vss sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xcw1 q_p vss cparasitic c=2f
xcw2 q_n vss cparasitic c=2f
.ends lap_counter_rlatch

.subckt lap_counter_fastlatch d_p d_n ck_p ck_n q_p q_n nb vcc vss
* open while ck is high
xq1 track ck_p tail vss npn13G2 Nx=1
xq2 hold ck_n tail vss npn13G2 Nx=1
xq3 q_n d_p track vss npn13G2 Nx=1
xq4 q_p d_n track vss npn13G2 Nx=1
xq5 q_n q_p hold vss npn13G2 Nx=1
xq6 q_p q_n hold vss npn13G2 Nx=1
* 300 mV at 200 uA
xr1 vcc q_p vss rppd w=1u l=5.6u
xr2 vcc q_n vss rppd w=1u l=5.6u
* 200 uA tail, decides before the gates sample
xm1 tail nb vss vss sg13_hv_nmos w=20u l=1u ad=5.8p as=5.8p pd=40.58u ps=40.58u
.ends lap_counter_fastlatch

.subckt lap_counter_and a_p a_n b_p b_n out_p out_n nb vcc vss
* b one vbe below a
xq1 pass b_p tail vss npn13G2 Nx=1
xq2 shunt b_n tail vss npn13G2 Nx=1
* cascode, so xq2 bears one vbe, not two
xq5 out_p vcc shunt vss npn13G2 Nx=1
xq3 out_n a_p pass vss npn13G2 Nx=1
xq4 out_p a_n pass vss npn13G2 Nx=1
* 300 mV at 150 uA
xr1 vcc out_p vss rppd w=1u l=7.6u
xr2 vcc out_n vss rppd w=1u l=7.6u
* 150 uA tail
xm1 tail nb vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.58u ps=30.58u
.ends lap_counter_and

.subckt lap_counter_xor a_p a_n b_p b_n out_p out_n nb vcc vss
* b one vbe below a
xq1 flip b_p tail vss npn13G2 Nx=1
xq2 keep b_n tail vss npn13G2 Nx=1
xq3 out_p a_p flip vss npn13G2 Nx=1
xq4 out_n a_n flip vss npn13G2 Nx=1
xq5 out_n a_p keep vss npn13G2 Nx=1
xq6 out_p a_n keep vss npn13G2 Nx=1
* 300 mV at 150 uA
xr1 vcc out_p vss rppd w=1u l=7.6u
xr2 vcc out_n vss rppd w=1u l=7.6u
* 150 uA tail
xm1 tail nb vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.58u ps=30.58u
.ends lap_counter_xor

.subckt lap_counter_buffer in_p in_n out_p out_n nb vcc vss
* in one vbe below vcc
xq1 cascode_n in_p tail vss npn13G2 Nx=1
xq2 cascode_p in_n tail vss npn13G2 Nx=1
* cascodes, so the pair bears one vbe, not two
xq3 out_n vcc cascode_n vss npn13G2 Nx=1
xq4 out_p vcc cascode_p vss npn13G2 Nx=1
* 300 mV at 150 uA
xr1 vcc out_p vss rppd w=1u l=7.6u
xr2 vcc out_n vss rppd w=1u l=7.6u
* 150 uA tail
xm1 tail nb vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.58u ps=30.58u
.ends lap_counter_buffer

.subckt lap_counter_tocmos in_p in_n out nb vcc vdd vss
* one more vbe down, below vdd
xq1 drop in_p low_p vss npn13G2 Nx=1
xq2 drop in_n low_n vss npn13G2 Nx=1
* 0.5 V at 40 uA, so vce stays under 1.6 V two vbe down
xr1 vcc drop vss rppd w=0.5u l=24u
* 20 uA followers
xm1 low_p nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm2 low_n nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* nmos pair into a pmos mirror on vdd
xm3 mir low_p src vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm4 cmp low_n src vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* 40 uA tail
xm5 src nb vss vss sg13_hv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm6 mir mir vdd vdd sg13_lv_pmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm7 cmp mir vdd vdd sg13_lv_pmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* cmp low sits near src, so a pmos stage restores the rail
xm8 inv cmp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* 20 uA pull-down
xm9 inv nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm10 out inv vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm11 out inv vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xcw1 cmp vss cparasitic c=1f
xcw2 inv vss cparasitic c=1f
.ends lap_counter_tocmos

.subckt lap_counter tap16_p tap16_n launch_skip_p launch_skip_n launch_main_p launch_main_n line_reset
+ sel_p sel_n accept_p accept_n fb_en_p fb_en_n lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n arm vcc vdd vss

* bias
xrb vcc nb vss rppd w=0.5u l=125u
* 22 uA reference
xmb nb nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* line_reset to a vcc-level rst
xrr vcc rst_n vss rppd w=0.5u l=48u
* 100 uA only while reset
xmr1 rst_n line_reset vss vss sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmr2 rst rst_n vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmr3 rst rst_n vss vss sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* runs to all eleven reset latches
xcw1 rst vss cparasitic c=10f

* clocks one vbe down
xstap tap16_p tap16_n ck_p ck_n nb vcc vss lap_counter_clock
xsls launch_skip_p launch_skip_n ls_p ls_n nb vcc vss lap_counter_shift
xslm launch_main_p launch_main_n lm_p lm_n nb vcc vss lap_counter_shift

* johnson counter on the trailing edge of tap16
xm0 j3_n j3_p ck_p ck_n m0_p m0_n rst nb vcc vss lap_counter_rlatch
xs0 m0_p m0_n ck_n ck_p j0_p j0_n rst nb vcc vss lap_counter_rlatch
xm1 j0_p j0_n ck_p ck_n m1_p m1_n rst nb vcc vss lap_counter_rlatch
xs1 m1_p m1_n ck_n ck_p j1_p j1_n rst nb vcc vss lap_counter_rlatch
xm2 j1_p j1_n ck_p ck_n m2_p m2_n rst nb vcc vss lap_counter_rlatch
xs2 m2_p m2_n ck_n ck_p j2_p j2_n rst nb vcc vss lap_counter_rlatch
xm3 j2_p j2_n ck_p ck_n m3_p m3_n rst nb vcc vss lap_counter_rlatch
xs3 m3_p m3_n ck_n ck_p j3_p j3_n rst nb vcc vss lap_counter_rlatch

* lap code, gray from johnson
xsj1 j1_p j1_n j1s_p j1s_n nb vcc vss lap_counter_shift
xsj2 j2_p j2_n j2s_p j2s_n nb vcc vss lap_counter_shift
xsj3 j3_p j3_n j3s_p j3s_n nb vcc vss lap_counter_shift
xlap0 j0_p j0_n j2s_p j2s_n lap0_p lap0_n nb vcc vss lap_counter_xor
xlap1 j1s_p j1s_n lap1_p lap1_n nb vcc vss lap_counter_buffer
xlap2 j3s_p j3s_n lap2_p lap2_n nb vcc vss lap_counter_buffer

* c = 7 and c = 2
xc7 j3_p j3_n j2s_n j2s_p fb_en_p fb_en_n nb vcc vss lap_counter_and
xc2 j1_p j1_n j2s_n j2s_p c2_p c2_n nb vcc vss lap_counter_and

* b takes a while j2 is high, counts 3 to 6, so started clears there
xb a_p a_n j2s_p j2s_n b_p b_n rst nb vcc vss lap_counter_rlatch

* accept for the launch in flight, held while launch_main is high
xam l1_n l1_p ls_n ls_p accept_p accept_n nb vcc vss lap_counter_fastlatch
xhm accept_p accept_n lm_n lm_p am_p am_n nb vcc vss lap_counter_latch
xsam am_p am_n ams_p ams_n nb vcc vss lap_counter_shift

* a toggles on the trailing edge of an accepted launch_main
xax a_p a_n ams_p ams_n ax_p ax_n nb vcc vss lap_counter_xor
xma0 ax_p ax_n lm_p lm_n ma_p ma_n rst nb vcc vss lap_counter_rlatch
xsa0 ma_p ma_n lm_n lm_p a_p a_n rst nb vcc vss lap_counter_rlatch

* launched flag: started, then j2 from count 3 until the 6 to 7 count
xsb b_p b_n bs_p bs_n nb vcc vss lap_counter_light_shift
xstarted a_p a_n bs_p bs_n started_p started_n nb vcc vss lap_counter_xor
xsstarted started_p started_n starteds_p starteds_n nb vcc vss lap_counter_shift
* j2 or started, j2 on top for the short path after lap 7
xl1 j2_n j2_p starteds_n starteds_p l1_n l1_p nb vcc vss lap_counter_and

* recirculate
xsc7 fb_en_p fb_en_n c7s_p c7s_n nb vcc vss lap_counter_shift
xsel l1_p l1_n c7s_n c7s_p sel_p sel_n nb vcc vss lap_counter_and

* arm while c = 2
xsc2 c2_p c2_n c2s_p c2s_n nb vcc vss lap_counter_shift
xarm c2s_p c2s_n arm nb vcc vdd vss lap_counter_tocmos

* wires
xcw2 ck_p vss cparasitic c=5f
xcw3 ck_n vss cparasitic c=5f
xcw4 accept_p vss cparasitic c=5f
xcw5 accept_n vss cparasitic c=5f
xcw6 sel_p vss cparasitic c=5f
xcw7 sel_n vss cparasitic c=5f
xcw8 fb_en_p vss cparasitic c=3f
xcw9 fb_en_n vss cparasitic c=3f
xcw10 l1_p vss cparasitic c=2f
xcw11 l1_n vss cparasitic c=2f
xcw12 a_p vss cparasitic c=2f
xcw13 a_n vss cparasitic c=2f
.ends lap_counter
