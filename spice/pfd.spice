.subckt pfd ref fb arm cp_en line_reset up dn vdd vss
* state flops, set by fb and ref while armed
xup fb rst armed qu vdd vss pfd_dff
xdn ref rst armed qd vdd vss pfd_dff

* arming flop, cleared by the pair or held by hold
xarm arm clr clrb armed vdd vss pfd_dff
xm1 clrb qu x1 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ pair detect
xm2 x1 qd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ pair detect
xm3 clrb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ hold term
xm4 clrb qu x2 vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ slow release is fine
xm5 clrb qd x2 vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ slow release is fine
xm6 x2 hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ slow release is fine
xm7n clr clrb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ drives arm flop reset
xm7p clr clrb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ drives arm flop reset

* reset: the pair resets the flops at once, and the cleared arming flop holds them
xm8 rst armed x7 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand, fast release
xm9 x7 clrb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand, fast release
xm10 rst armed vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand, sets the reset edge
xm10q rst clrb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nand, sets the reset edge
xcw1 rst vss cparasitic c=2f
xcw2 clrb vss cparasitic c=1f

* hold: pump disabled, line reset or guard
xm11n cp_enb cp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ control input
xm11p cp_enb cp_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ control input
xm12 holdb cp_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor3
xm13 holdb line_reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor3
xm14 holdb guard vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor3
xm15 holdb cp_enb x3 vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u $ nor3, three in series
xm16 x3 line_reset x4 vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u $ nor3, three in series
xm17 x4 guard vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u $ nor3, three in series
xm18n hold holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ control path
xm18p hold holdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ control path

* outputs to the pump
xm19n upb qu vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ output buffer
xm19p upb qu vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ output buffer
xm20n up upb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ drives pump switches
xm20p up upb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ drives pump switches
xm21n dnb qd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ output buffer
xm21p dnb qd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ output buffer
xm22n dn dnb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ drives pump switches
xm22p dn dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ drives pump switches

* up guard: a long up pulse charges the timer to the reference's vbe
* the time is c vbe / i with i = (vdd - vbe) / r, so vbe's fall with heat offsets the rc corners
xm23n tin qu vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ timer input
xm23p tin qu vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ timer input
xm24n tinx qd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ matches the qu load
xm24p tinx qd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ matches the qu load
xr1 vdd nb vss rppd w=0.5u l=160u $ 6 ua reference
xq1 nb nb vss vss npn13G2 Nx=1 $ reference diode
xq2 pg nb vss vss npn13G2 Nx=1 $ mirrors the reference
xm25 pg pg vdd vdd sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ mirror diode
xm26 tg pg vdd vdd sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ timer current, always on
xm27 vdd tin vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ tin load, keeps reset timing
xm28 tg tin vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ holds the timer empty
xc1 tg vss cap_cmim w=4.6u l=4.6u $ sets the guard time, 5 ns at ff
xq3 trip_b tg vss vss npn13G2 Nx=1 $ trips at the reference's vbe
xm29 trip_b pg vdd vdd sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ detector load, same current
xm30 guard trip_b x5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ guard latch
xm31 x5 guard_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ guard latch
xm32 guard trip_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ guard latch
xm33 guard guard_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ guard latch
xm34 guard_b cp_en x6 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ guard latch
xm35 x6 guard vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ guard latch
xm36 guard_b cp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ guard latch
xm37 guard_b guard vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ guard latch
.ends pfd

.subckt pfd_dff clk rst rstb q vdd vss
xm1n clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock inverter
xm1p clkb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ clock inverter
* master, open while clk low, takes a one
xm2 m clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ pass gate
xm3 mb m x1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nand with rstb
xm4 x1 rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nand with rstb
xm5 mb m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nand with rstb
xm6 mb rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nand with rstb
xm7n mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ keeper
xm7p mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ keeper
xm8 m clk mf vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ keeper gate
xm9 m clkb mf vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ keeper gate
* slave, open while clk high
xm10 s clk mb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ pass gate
xm11 s clkb mb vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ pass gate
xm12 q s vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ nor with rst
xm13 q rst vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ fast reset
xm14 q s x2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nor with rst
xm15 x2 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ nor with rst
xm16n sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ keeper
xm16p sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ keeper
xm17 s clkb sf vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ keeper gate
xm18 s clk sf vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ keeper gate
.ends pfd_dff
