.subckt pulse_former ref_clk width_p width_n step_p step_n pulse_p pulse_n vcc vdd vss

* bias
xrb vcc nb vss rppd w=0.5u l=125u
* 22 uA reference
xmb nb nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* complement of ref_clk
xmi1 ref_b ref_clk vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmi2 ref_b ref_clk vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* cmos to cml, the pair steers a fixed current
xmc1 conv_n ref_clk conv_s vss sg13_hv_nmos w=10u l=0.45u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmc2 conv_p ref_b conv_s vss sg13_hv_nmos w=10u l=0.45u ad=2.9p as=2.9p pd=20.58u ps=20.58u
* 300 mV at 150 uA
xrc1 vcc conv_p vss rppd w=1u l=7.6u
xrc2 vcc conv_n vss rppd w=1u l=7.6u
* 150 uA tail
xmc3 conv_s nb vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.58u ps=30.58u

* step buffer
xqf1 vcc conv_p cs_p vss npn13G2 Nx=1
xqf2 vcc conv_n cs_n vss npn13G2 Nx=1
* 20 uA followers
xmf1 cs_p nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmf2 cs_n nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xqb1 step_cascode_n cs_p bt vss npn13G2 Nx=1
xqb2 step_cascode_p cs_n bt vss npn13G2 Nx=1
* cascodes, base at vcc: keep the pair under 1.6 V
xqc1 step_n vcc step_cascode_n vss npn13G2 Nx=1
xqc2 step_p vcc step_cascode_p vss npn13G2 Nx=1
* 300 mV at 150 uA
xrb1 vcc step_p vss rppd w=1u l=7.6u
xrb2 vcc step_n vss rppd w=1u l=7.6u
* 150 uA tail
xmb1 bt nb vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.58u ps=30.58u

* width shifted down
xqw1 vcc width_p ws_p vss npn13G2 Nx=1
xqw2 vcc width_n ws_n vss npn13G2 Nx=1
* 20 uA followers
xmw1 ws_p nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmw2 ws_n nb vss vss sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* pulse = step and not width, step on top for the launch edge
xqa1 pass ws_n at vss npn13G2 Nx=1
xqa2 pulse_cascode ws_p at vss npn13G2 Nx=1
* cascode, base at vcc like the upper pair's high input: keeps the lower pair under 1.6 V
xqa5 pulse_p vcc pulse_cascode vss npn13G2 Nx=1
xqa3 pulse_n step_p pass vss npn13G2 Nx=1
xqa4 pulse_p step_n pass vss npn13G2 Nx=1
* 300 mV at 150 uA
xra1 vcc pulse_p vss rppd w=1u l=7.6u
xra2 vcc pulse_n vss rppd w=1u l=7.6u
* 150 uA tail
xma at nb vss vss sg13_hv_nmos w=15u l=1u ad=4.35p as=4.35p pd=30.58u ps=30.58u

* wires
xcw1 ref_b vss cparasitic c=1f
xcw2 conv_p vss cparasitic c=1f
xcw3 conv_n vss cparasitic c=1f
xcw4 cs_p vss cparasitic c=1f
xcw5 cs_n vss cparasitic c=1f
xcw6 ws_p vss cparasitic c=1f
xcw7 ws_n vss cparasitic c=1f
.ends pulse_former
