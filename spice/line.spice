.subckt line pulse_p pulse_n step_p step_n sel_p sel_n accept_p accept_n i_main i_skip band0 band1
+ width_p width_n launch_skip_p launch_skip_n launch_main_p launch_main_n
+ tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n tap6_p tap6_n tap7_p tap7_n tap8_p tap8_n
+ tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n tap12_p tap12_n tap13_p tap13_n tap14_p tap14_n tap15_p tap15_n tap16_p tap16_n vcc vss
* ring
xcell1 tap16_p tap16_n tap15_p tap15_n gated_main_p gated_main_n gated_skip_p gated_skip_n sel_p sel_n
+ i_main i_skip band0 band1 tap1_p tap1_n vcc vss mux_cell
xcell2 tap1_p tap1_n tap16_p tap16_n tap1_p tap1_n gated_main_p gated_main_n sel_p sel_n
+ i_main i_skip band0 band1 tap2_p tap2_n vcc vss mux_cell
xcell3 tap2_p tap2_n tap1_p tap1_n i_main i_skip band0 band1 tap3_p tap3_n vcc vss delay_cell
xcell4 tap3_p tap3_n tap2_p tap2_n i_main i_skip band0 band1 tap4_p tap4_n vcc vss delay_cell
xcell5 tap4_p tap4_n tap3_p tap3_n i_main i_skip band0 band1 tap5_p tap5_n vcc vss delay_cell
xcell6 tap5_p tap5_n tap4_p tap4_n i_main i_skip band0 band1 tap6_p tap6_n vcc vss delay_cell
xcell7 tap6_p tap6_n tap5_p tap5_n i_main i_skip band0 band1 tap7_p tap7_n vcc vss delay_cell
xcell8 tap7_p tap7_n tap6_p tap6_n i_main i_skip band0 band1 tap8_p tap8_n vcc vss delay_cell
xcell9 tap8_p tap8_n tap7_p tap7_n i_main i_skip band0 band1 tap9_p tap9_n vcc vss delay_cell
xcell10 tap9_p tap9_n tap8_p tap8_n i_main i_skip band0 band1 tap10_p tap10_n vcc vss delay_cell
xcell11 tap10_p tap10_n tap9_p tap9_n i_main i_skip band0 band1 tap11_p tap11_n vcc vss delay_cell
xcell12 tap11_p tap11_n tap10_p tap10_n i_main i_skip band0 band1 tap12_p tap12_n vcc vss delay_cell
xcell13 tap12_p tap12_n tap11_p tap11_n i_main i_skip band0 band1 tap13_p tap13_n vcc vss delay_cell
xcell14 tap13_p tap13_n tap12_p tap12_n i_main i_skip band0 band1 tap14_p tap14_n vcc vss delay_cell
xcell15 tap14_p tap14_n tap13_p tap13_n i_main i_skip band0 band1 tap15_p tap15_n vcc vss delay_cell
xcell16 tap15_p tap15_n tap14_p tap14_n i_main i_skip band0 band1 tap16_p tap16_n vcc vss delay_cell

* launch gates
xgate1 launch_skip_p launch_skip_n accept_p accept_n gated_skip_p gated_skip_n vcc vss lap_gate
xgate2 launch_main_p launch_main_n accept_p accept_n gated_main_p gated_main_n vcc vss lap_gate

* width chain from step, 8 half-current cells
* 7.7 tD from 7 cells left the ff fast end's lap 8 a runt
xwidth1 step_p step_n step_p step_n i_main i_skip band0 band1 width1_p width1_n vcc vss width_cell
xwidth2 width1_p width1_n step_p step_n i_main i_skip band0 band1 width2_p width2_n vcc vss width_cell
xwidth3 width2_p width2_n width1_p width1_n i_main i_skip band0 band1 width3_p width3_n vcc vss width_cell
xwidth4 width3_p width3_n width2_p width2_n i_main i_skip band0 band1 width4_p width4_n vcc vss width_cell
xwidth5 width4_p width4_n width3_p width3_n i_main i_skip band0 band1 width5_p width5_n vcc vss width_cell
xwidth6 width5_p width5_n width4_p width4_n i_main i_skip band0 band1 width6_p width6_n vcc vss width_cell
xwidth7 width6_p width6_n width5_p width5_n i_main i_skip band0 band1 width7_p width7_n vcc vss width_cell
xwidth8 width7_p width7_n width6_p width6_n i_main i_skip band0 band1 width_p width_n vcc vss width_cell

* launch chain, the last two taps one tD apart
xlaunch1 pulse_p pulse_n pulse_p pulse_n i_main i_skip band0 band1 launch1_p launch1_n vcc vss delay_cell
xlaunch2 launch1_p launch1_n pulse_p pulse_n i_main i_skip band0 band1 launch2_p launch2_n vcc vss delay_cell
xlaunch3 launch2_p launch2_n launch1_p launch1_n i_main i_skip band0 band1 launch3_p launch3_n vcc vss delay_cell
xlaunch4 launch3_p launch3_n launch2_p launch2_n i_main i_skip band0 band1 launch4_p launch4_n vcc vss delay_cell
xlaunch5 launch4_p launch4_n launch3_p launch3_n i_main i_skip band0 band1 launch_skip_p launch_skip_n vcc vss delay_cell
xlaunch6 launch_skip_p launch_skip_n launch4_p launch4_n i_main i_skip band0 band1 launch_main_p launch_main_n vcc vss delay_cell

* wire loads across the array
xcw1 tap1_p vss cparasitic c=8f
xcw2 tap1_n vss cparasitic c=8f
xcw3 tap2_p vss cparasitic c=8f
xcw4 tap2_n vss cparasitic c=8f
xcw5 tap3_p vss cparasitic c=8f
xcw6 tap3_n vss cparasitic c=8f
xcw7 tap4_p vss cparasitic c=8f
xcw8 tap4_n vss cparasitic c=8f
xcw9 tap5_p vss cparasitic c=8f
xcw10 tap5_n vss cparasitic c=8f
xcw11 tap6_p vss cparasitic c=8f
xcw12 tap6_n vss cparasitic c=8f
xcw13 tap7_p vss cparasitic c=8f
xcw14 tap7_n vss cparasitic c=8f
xcw15 tap8_p vss cparasitic c=8f
xcw16 tap8_n vss cparasitic c=8f
xcw17 tap9_p vss cparasitic c=8f
xcw18 tap9_n vss cparasitic c=8f
xcw19 tap10_p vss cparasitic c=8f
xcw20 tap10_n vss cparasitic c=8f
xcw21 tap11_p vss cparasitic c=8f
xcw22 tap11_n vss cparasitic c=8f
xcw23 tap12_p vss cparasitic c=8f
xcw24 tap12_n vss cparasitic c=8f
xcw25 tap13_p vss cparasitic c=8f
xcw26 tap13_n vss cparasitic c=8f
xcw27 tap14_p vss cparasitic c=8f
xcw28 tap14_n vss cparasitic c=8f
xcw29 tap15_p vss cparasitic c=8f
xcw30 tap15_n vss cparasitic c=8f
xcw31 tap16_p vss cparasitic c=8f
xcw32 tap16_n vss cparasitic c=8f
* chain and gate wires
xcw33 width1_p vss cparasitic c=8f
xcw34 width1_n vss cparasitic c=8f
xcw35 width2_p vss cparasitic c=8f
xcw36 width2_n vss cparasitic c=8f
xcw37 width3_p vss cparasitic c=8f
xcw38 width3_n vss cparasitic c=8f
xcw39 width4_p vss cparasitic c=8f
xcw40 width4_n vss cparasitic c=8f
xcw41 width5_p vss cparasitic c=8f
xcw42 width5_n vss cparasitic c=8f
xcw43 width6_p vss cparasitic c=8f
xcw44 width6_n vss cparasitic c=8f
xcw45 width7_p vss cparasitic c=8f
xcw46 width7_n vss cparasitic c=8f
xcw47 width_p vss cparasitic c=8f
xcw48 width_n vss cparasitic c=8f
xcw49 launch1_p vss cparasitic c=8f
xcw50 launch1_n vss cparasitic c=8f
xcw51 launch2_p vss cparasitic c=8f
xcw52 launch2_n vss cparasitic c=8f
xcw53 launch3_p vss cparasitic c=8f
xcw54 launch3_n vss cparasitic c=8f
xcw55 launch4_p vss cparasitic c=8f
xcw56 launch4_n vss cparasitic c=8f
xcw57 launch_skip_p vss cparasitic c=8f
xcw58 launch_skip_n vss cparasitic c=8f
xcw59 launch_main_p vss cparasitic c=8f
xcw60 launch_main_n vss cparasitic c=8f
xcw61 gated_main_p vss cparasitic c=4f
xcw62 gated_main_n vss cparasitic c=4f
xcw63 gated_skip_p vss cparasitic c=4f
xcw64 gated_skip_n vss cparasitic c=4f
.ends
