.subckt dll_core ref_clk band0 band1 preset search cp_en gear line_reset flag_clr code0 code1 code2 code3 code4 code5 code6 slice_p slice_n vc
+ early late ref_seen fb_seen vcc vdd vss

* launch path
xpulse ref_clk width_p width_n step_p step_n pulse_p pulse_n vcc vdd vss pulse_former
xline pulse_p pulse_n step_p step_n sel_p sel_n accept_p accept_n i_main i_skip band0 band1
+ width_p width_n launch_skip_p launch_skip_n launch_main_p launch_main_n
+ tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n tap6_p tap6_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n tap12_p tap12_n tap13_p tap13_n tap14_p tap14_n tap15_p tap15_n tap16_p tap16_n vcc vss line
xcounter tap16_p tap16_n launch_skip_p launch_skip_n launch_main_p launch_main_n line_reset
+ sel_p sel_n accept_p accept_n fb_en_p fb_en_n lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n arm vcc vdd vss lap_counter

* phase detection
xfeedback_gate tap16_p tap16_n fb_en_p fb_en_n feedback_p feedback_n vcc vss lap_gate
* reference path: a dummy launch gate, enable held, so both paths carry the same gates
xdummy_gate launch_main_p launch_main_n vcc enable_low dummy_p dummy_n vcc vss lap_gate
xreference_gate dummy_p dummy_n vcc enable_low reference_p reference_n vcc vss lap_gate
xfeedback_converter feedback_p feedback_n fb vcc vdd vss cml2cmos
xreference_converter reference_p reference_n ref vcc vdd vss cml2cmos
xpfd ref fb arm cp_en line_reset up dn vdd vss pfd
xpump up dn cp_en gear preset vc vdd vss charge_pump
xcap vc preset search vdd vss loop_cap
xvtoi vc i_main i_skip vcc vdd vss vtoi
xdetector ref fb flag_clr early late ref_seen fb_seen vdd vss lock_detector

* reference gate enable held on, one vbe apart
xenable_drop vcc enable_base enable_low vss npn13G2 Nx=1
xenable_base vcc enable_base vss rppd w=0.5u l=2u
* about 80 uA
xenable_load enable_low vss vss rppd w=0.5u l=40u

* dummy gate load as gated_main's: cells 1 and 2 take gated_main on an alt pair each, and the reference
* gate's own input pair stands in for the second, so this cell takes it on one pair, held selected
xdummy_load vcc vcc vcc vcc dummy_p dummy_n vcc enable_low enable_low vcc i_main i_skip band0 band1
+ dummy_out_p dummy_out_n vcc vss mux_cell

* slice 0
xselector tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n tap6_p tap6_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n tap12_p tap12_n tap13_p tap13_n tap14_p tap14_n tap15_p tap15_n tap16_p tap16_n lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n launch_main_p launch_main_n code0 code1 code2 code3 code4 code5 code6 select_p select_n vcc vdd vss selector
xbuffer select_p select_n slice_p slice_n vcc vss out_buffer

* wire loads
xwire_pulse_p pulse_p vss cparasitic c=3f
xwire_pulse_n pulse_n vss cparasitic c=3f
xwire_step_p step_p vss cparasitic c=3f
xwire_step_n step_n vss cparasitic c=3f
xwire_width_p width_p vss cparasitic c=3f
xwire_width_n width_n vss cparasitic c=3f
xwire_sel_p sel_p vss cparasitic c=3f
xwire_sel_n sel_n vss cparasitic c=3f
xwire_accept_p accept_p vss cparasitic c=3f
xwire_accept_n accept_n vss cparasitic c=3f
xwire_fb_en_p fb_en_p vss cparasitic c=3f
xwire_fb_en_n fb_en_n vss cparasitic c=3f
xwire_feedback_p feedback_p vss cparasitic c=3f
xwire_feedback_n feedback_n vss cparasitic c=3f
xwire_dummy_p dummy_p vss cparasitic c=4f
xwire_dummy_n dummy_n vss cparasitic c=4f
xwire_reference_p reference_p vss cparasitic c=3f
xwire_reference_n reference_n vss cparasitic c=3f
xwire_select_p select_p vss cparasitic c=3f
xwire_select_n select_n vss cparasitic c=3f
xwire_fb fb vss cparasitic c=5f
xwire_ref ref vss cparasitic c=5f
xwire_up up vss cparasitic c=5f
xwire_dn dn vss cparasitic c=5f
xwire_arm arm vss cparasitic c=5f
xwire_vc vc vss cparasitic c=5f
xwire_launch_main_p launch_main_p vss cparasitic c=10f
xwire_launch_main_n launch_main_n vss cparasitic c=10f
xwire_lap0_p lap0_p vss cparasitic c=10f
xwire_lap0_n lap0_n vss cparasitic c=10f
xwire_lap1_p lap1_p vss cparasitic c=10f
xwire_lap1_n lap1_n vss cparasitic c=10f
xwire_lap2_p lap2_p vss cparasitic c=10f
xwire_lap2_n lap2_n vss cparasitic c=10f
.ends dll_core
