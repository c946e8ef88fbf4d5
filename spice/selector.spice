.subckt selector_inv a y vdd vss
* static logic, speed free
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends selector_inv

.subckt selector_nand2 a b y vdd vss
* static logic
xmpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* two in series
xmna y a x vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmnb x b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends selector_nand2

.subckt selector_nor2 a b y vdd vss
* two in series
xmpa x a vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmpb y b x vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* static logic
xmna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends selector_nor2

* y = s ? a : b, s_b the complement of s
.subckt selector_mux2 s s_b a b y vdd vss
* passes a
xmna y s a vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmpa y s_b a vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* passes b
xmnb y s_b b vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmpb y s b vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends selector_mux2

* tail switch: a nor supplied from the bias rail drives the mirror gates, so a
* 1.2 V code bit turns a tail fully on or off
.subckt selector_switch gate a_n b_n vbias vdd vss w=1
* passes the bias rail
xmpa x a_n vbias vdd sg13_lv_pmos w={w*1u} l=0.13u ad={w*0.29p} as={w*0.29p} pd={(2*w+0.58)*1u} ps={(2*w+0.58)*1u}
xmpb gate b_n x vdd sg13_lv_pmos w={w*1u} l=0.13u ad={w*0.29p} as={w*0.29p} pd={(2*w+0.58)*1u} ps={(2*w+0.58)*1u}
* grounds an idle tail
xmna gate a_n vss vss sg13_lv_nmos w={w*0.5u} l=0.13u ad={w*0.145p} as={w*0.145p} pd={(w+0.58)*1u} ps={(w+0.58)*1u}
xmnb gate b_n vss vss sg13_lv_nmos w={w*0.5u} l=0.13u ad={w*0.145p} as={w*0.145p} pd={(w+0.58)*1u} ps={(w+0.58)*1u}
.ends selector_switch

* switched tail, one switch of its own
.subckt selector_tail tail a_n b_n vbias vdd vss w=4
xs gate a_n b_n vbias vdd vss selector_switch
* mirror of the reference
xmt tail gate vss vss sg13_hv_nmos w={w*1u} l=0.5u ad={w*0.29p} as={w*0.29p} pd={2*(w+0.29)*1u} ps={2*(w+0.29)*1u}
.ends selector_tail

* emitter followers, one vbe down for a lower level
.subckt selector_follower in_p in_n out_p out_n vbias vcc vss w=4
* follower
xqp vcc in_p out_p vss npn13G2 Nx=1
xqn vcc in_n out_n vss npn13G2 Nx=1
* follower sink
xmp out_p vbias vss vss sg13_hv_nmos w={w*1u} l=0.5u ad={w*0.29p} as={w*0.29p} pd={2*(w+0.29)*1u} ps={2*(w+0.29)*1u}
xmn out_n vbias vss vss sg13_hv_nmos w={w*1u} l=0.5u ad={w*0.29p} as={w*0.29p} pd={2*(w+0.29)*1u} ps={2*(w+0.29)*1u}
xcwp out_p vss cparasitic c=2f
xcwn out_n vss cparasitic c=2f
.ends selector_follower

* latch, transparent while ck is high; ck is one vbe below d and q
.subckt selector_latch d_p d_n ck_p ck_n q_p q_n vbias vcc vss w=4 l=7.4
* load, 0.3 V swing
xrp q_p vcc vss rppd w=1u l={l*1u}
xrn q_n vcc vss rppd w=1u l={l*1u}
* track pair
xqtp q_n d_p track vss npn13G2 Nx=1
xqtn q_p d_n track vss npn13G2 Nx=1
* hold pair
xqhp q_n q_p hold vss npn13G2 Nx=1
xqhn q_p q_n hold vss npn13G2 Nx=1
* clock pair
xqcp track ck_p tail vss npn13G2 Nx=1
xqcn hold ck_n tail vss npn13G2 Nx=1
* latch tail
xmt tail vbias vss vss sg13_hv_nmos w={w*1u} l=0.5u ad={w*0.29p} as={w*0.29p} pd={2*(w+0.29)*1u} ps={2*(w+0.29)*1u}
xcwp q_p vss cparasitic c=2f
xcwn q_n vss cparasitic c=2f
.ends selector_latch

* y = a and b, a one vbe below b
.subckt selector_and a_p a_n b_p b_n y_p y_n vbias vcc vss w=4 l=3.7
* load, 0.3 V swing
xrp y_p vcc vss rppd w=1u l={l*1u}
xrn y_n vcc vss rppd w=1u l={l*1u}
* upper pair
xqbp y_n b_p upper vss npn13G2 Nx=1
xqbn y_p b_n upper vss npn13G2 Nx=1
* lower pair
xqap upper a_p tail vss npn13G2 Nx=1
xqan cascode a_n tail vss npn13G2 Nx=1
* cascode, base at vcc like the upper pair's high input: keeps the lower pair under 1.6 V
xqcascode y_p vcc cascode vss npn13G2 Nx=1
* gate tail
xmt tail vbias vss vss sg13_hv_nmos w={w*1u} l=0.5u ad={w*0.29p} as={w*0.29p} pd={2*(w+0.29)*1u} ps={2*(w+0.29)*1u}
xcwp y_p vss cparasitic c=2f
xcwn y_n vss cparasitic c=2f
.ends selector_and

.subckt selector tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n tap6_p tap6_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n tap12_p tap12_n tap13_p tap13_n tap14_p tap14_n tap15_p tap15_n tap16_p tap16_n
+ lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n launch_main_p launch_main_n
+ code0 code1 code2 code3 code4 code5 code6 out_p out_n vcc vdd vss

* bias
* 55 uA reference
xrb vcc vbias vss rppd w=0.5u l=52u
* rail near 1 V for the nors
xmb vbias vbias vss vss sg13_hv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* quiet rail
xcb vbias vss cap_cmim w=10u l=10u

* code decode
xic0 code0 code0_b vdd vss selector_inv
xic1 code1 code1_b vdd vss selector_inv
xic2 code2 code2_b vdd vss selector_inv
xic3 code3 code3_b vdd vss selector_inv
xic4 code4 code4_b vdd vss selector_inv
xic5 code5 code5_b vdd vss selector_inv
xic6 code6 code6_b vdd vss selector_inv
xdlo0 code1_b code0_b lo0_b vdd vss selector_nand2
xdlo1 code1_b code0 lo1_b vdd vss selector_nand2
xdlo2 code1 code0_b lo2_b vdd vss selector_nand2
xdlo3 code1 code0 lo3_b vdd vss selector_nand2
xdhi0 code3_b code2_b hi0_b vdd vss selector_nand2
xdhi1 code3_b code2 hi1_b vdd vss selector_nand2
xdhi2 code3 code2_b hi2_b vdd vss selector_nand2
xdhi3 code3 code2 hi3_b vdd vss selector_nand2

* gray code of the lap, g, of the lap before it, m, and of the lap two before, earlier
xg1 code5 code5_b code6_b code6 g1 vdd vss selector_mux2
xg0 code4 code4_b code5_b code5 g0 vdd vss selector_mux2
xnor54 code5 code4 nor54 vdd vss selector_nor2
xor54 nor54 or54 vdd vss selector_inv
xm2 nor54 or54 code6_b code6 m2 vdd vss selector_mux2
xnand54 code5 code4 nand54 vdd vss selector_nand2
xand54 nand54 and54 vdd vss selector_inv
xm1 and54 nand54 code6_b code6 m1 vdd vss selector_mux2
xearlier2 g1 earlier2 vdd vss selector_inv
xearlier0 g0 earlier0 vdd vss selector_inv

* copy groups: set gates on taps 10 to 16 and 1 take first, on taps 2 to 9 second; each clear gate, eight
* taps on, takes the other copy
xnor21 code2 code1 low21 vdd vss selector_nor2
xilow21 low21 low21_b vdd vss selector_inv
xgroup low21 low21_b code3_b code3 set_first vdd vss selector_mux2
xigroup set_first set_first_b vdd vss selector_inv

* set target: m for taps 10 to 15, else earlier; clear target: earlier for taps 16 and 1, else m
xlate code3_b low21 set_late vdd vss selector_nor2
xilate set_late set_late_b vdd vss selector_inv
xwrap code3 low21_b clear_early vdd vss selector_nor2
xiwrap clear_early clear_early_b vdd vss selector_inv
xts2 set_late set_late_b m2 earlier2 set2 vdd vss selector_mux2
xits2 set2 set2_b vdd vss selector_inv
xts1 set_late set_late_b m1 code6 set1 vdd vss selector_mux2
xits1 set1 set1_b vdd vss selector_inv
xts0 set_late set_late_b code5 earlier0 set0 vdd vss selector_mux2
xits0 set0 set0_b vdd vss selector_inv
xtc2 clear_early clear_early_b earlier2 m2 clear2 vdd vss selector_mux2
xitc2 clear2 clear2_b vdd vss selector_inv
xtc1 clear_early clear_early_b code6 m1 clear1 vdd vss selector_mux2
xitc1 clear1 clear1_b vdd vss selector_inv
xtc0 clear_early clear_early_b earlier0 code5 clear0 vdd vss selector_mux2
xitc0 clear0 clear0_b vdd vss selector_inv

* set and clear tap multiplexers, one pair a tap each, one tail on
* load, 0.3 V swing
xrsp mset_p vcc vss rppd w=1u l=3.7u
xrsn mset_n vcc vss rppd w=1u l=3.7u
xrcp mclr_p vcc vss rppd w=1u l=3.7u
xrcn mclr_n vcc vss rppd w=1u l=3.7u
xcwsp mset_p vss cparasitic c=5f
xcwsn mset_n vss cparasitic c=5f
xcwcp mclr_p vss cparasitic c=5f
xcwcn mclr_n vss cparasitic c=5f
xcwt1p tap1_p vss cparasitic c=3f
xcwt1n tap1_n vss cparasitic c=3f
xcwt2p tap2_p vss cparasitic c=3f
xcwt2n tap2_n vss cparasitic c=3f
xcwt3p tap3_p vss cparasitic c=3f
xcwt3n tap3_n vss cparasitic c=3f
xcwt4p tap4_p vss cparasitic c=3f
xcwt4n tap4_n vss cparasitic c=3f
xcwt5p tap5_p vss cparasitic c=3f
xcwt5n tap5_n vss cparasitic c=3f
xcwt6p tap6_p vss cparasitic c=3f
xcwt6n tap6_n vss cparasitic c=3f
xcwt7p tap7_p vss cparasitic c=3f
xcwt7n tap7_n vss cparasitic c=3f
xcwt8p tap8_p vss cparasitic c=3f
xcwt8n tap8_n vss cparasitic c=3f
xcwt9p tap9_p vss cparasitic c=3f
xcwt9n tap9_n vss cparasitic c=3f
xcwt10p tap10_p vss cparasitic c=3f
xcwt10n tap10_n vss cparasitic c=3f
xcwt11p tap11_p vss cparasitic c=3f
xcwt11n tap11_n vss cparasitic c=3f
xcwt12p tap12_p vss cparasitic c=3f
xcwt12n tap12_n vss cparasitic c=3f
xcwt13p tap13_p vss cparasitic c=3f
xcwt13n tap13_n vss cparasitic c=3f
xcwt14p tap14_p vss cparasitic c=3f
xcwt14n tap14_n vss cparasitic c=3f
xcwt15p tap15_p vss cparasitic c=3f
xcwt15n tap15_n vss cparasitic c=3f
xcwt16p tap16_p vss cparasitic c=3f
xcwt16n tap16_n vss cparasitic c=3f
* tap 1
xqs1p mset_n tap1_p es1 vss npn13G2 Nx=1
xqs1n mset_p tap1_n es1 vss npn13G2 Nx=1
xtset1 es1 lo1_b hi0_b vbias vdd vss selector_tail w=21.8
xqc1p mclr_n tap1_p ec1 vss npn13G2 Nx=1
xqc1n mclr_p tap1_n ec1 vss npn13G2 Nx=1
xtclear1 ec1 lo1_b hi2_b vbias vdd vss selector_tail w=21.8
* tap 2
xqs2p mset_n tap2_p es2 vss npn13G2 Nx=1
xqs2n mset_p tap2_n es2 vss npn13G2 Nx=1
xtset2 es2 lo2_b hi0_b vbias vdd vss selector_tail w=21.8
xqc2p mclr_n tap2_p ec2 vss npn13G2 Nx=1
xqc2n mclr_p tap2_n ec2 vss npn13G2 Nx=1
xtclear2 ec2 lo2_b hi2_b vbias vdd vss selector_tail w=21.8
* tap 3
xqs3p mset_n tap3_p es3 vss npn13G2 Nx=1
xqs3n mset_p tap3_n es3 vss npn13G2 Nx=1
xtset3 es3 lo3_b hi0_b vbias vdd vss selector_tail w=21.8
xqc3p mclr_n tap3_p ec3 vss npn13G2 Nx=1
xqc3n mclr_p tap3_n ec3 vss npn13G2 Nx=1
xtclear3 ec3 lo3_b hi2_b vbias vdd vss selector_tail w=21.8
* tap 4
xqs4p mset_n tap4_p es4 vss npn13G2 Nx=1
xqs4n mset_p tap4_n es4 vss npn13G2 Nx=1
xtset4 es4 lo0_b hi1_b vbias vdd vss selector_tail w=21.8
xqc4p mclr_n tap4_p ec4 vss npn13G2 Nx=1
xqc4n mclr_p tap4_n ec4 vss npn13G2 Nx=1
xtclear4 ec4 lo0_b hi3_b vbias vdd vss selector_tail w=21.8
* tap 5
xqs5p mset_n tap5_p es5 vss npn13G2 Nx=1
xqs5n mset_p tap5_n es5 vss npn13G2 Nx=1
xtset5 es5 lo1_b hi1_b vbias vdd vss selector_tail w=21.8
xqc5p mclr_n tap5_p ec5 vss npn13G2 Nx=1
xqc5n mclr_p tap5_n ec5 vss npn13G2 Nx=1
xtclear5 ec5 lo1_b hi3_b vbias vdd vss selector_tail w=21.8
* tap 6
xqs6p mset_n tap6_p es6 vss npn13G2 Nx=1
xqs6n mset_p tap6_n es6 vss npn13G2 Nx=1
xtset6 es6 lo2_b hi1_b vbias vdd vss selector_tail w=21.8
xqc6p mclr_n tap6_p ec6 vss npn13G2 Nx=1
xqc6n mclr_p tap6_n ec6 vss npn13G2 Nx=1
xtclear6 ec6 lo2_b hi3_b vbias vdd vss selector_tail w=21.8
* tap 7
xqs7p mset_n tap7_p es7 vss npn13G2 Nx=1
xqs7n mset_p tap7_n es7 vss npn13G2 Nx=1
xtset7 es7 lo3_b hi1_b vbias vdd vss selector_tail w=21.8
xqc7p mclr_n tap7_p ec7 vss npn13G2 Nx=1
xqc7n mclr_p tap7_n ec7 vss npn13G2 Nx=1
xtclear7 ec7 lo3_b hi3_b vbias vdd vss selector_tail w=21.8
* tap 8
xqs8p mset_n tap8_p es8 vss npn13G2 Nx=1
xqs8n mset_p tap8_n es8 vss npn13G2 Nx=1
xtset8 es8 lo0_b hi2_b vbias vdd vss selector_tail w=21.8
xqc8p mclr_n tap8_p ec8 vss npn13G2 Nx=1
xqc8n mclr_p tap8_n ec8 vss npn13G2 Nx=1
xtclear8 ec8 lo0_b hi0_b vbias vdd vss selector_tail w=21.8
* tap 9
xqs9p mset_n tap9_p es9 vss npn13G2 Nx=1
xqs9n mset_p tap9_n es9 vss npn13G2 Nx=1
xtset9 es9 lo1_b hi2_b vbias vdd vss selector_tail w=21.8
xqc9p mclr_n tap9_p ec9 vss npn13G2 Nx=1
xqc9n mclr_p tap9_n ec9 vss npn13G2 Nx=1
xtclear9 ec9 lo1_b hi0_b vbias vdd vss selector_tail w=21.8
* tap 10
xqs10p mset_n tap10_p es10 vss npn13G2 Nx=1
xqs10n mset_p tap10_n es10 vss npn13G2 Nx=1
xtset10 es10 lo2_b hi2_b vbias vdd vss selector_tail w=21.8
xqc10p mclr_n tap10_p ec10 vss npn13G2 Nx=1
xqc10n mclr_p tap10_n ec10 vss npn13G2 Nx=1
xtclear10 ec10 lo2_b hi0_b vbias vdd vss selector_tail w=21.8
* tap 11
xqs11p mset_n tap11_p es11 vss npn13G2 Nx=1
xqs11n mset_p tap11_n es11 vss npn13G2 Nx=1
xtset11 es11 lo3_b hi2_b vbias vdd vss selector_tail w=21.8
xqc11p mclr_n tap11_p ec11 vss npn13G2 Nx=1
xqc11n mclr_p tap11_n ec11 vss npn13G2 Nx=1
xtclear11 ec11 lo3_b hi0_b vbias vdd vss selector_tail w=21.8
* tap 12
xqs12p mset_n tap12_p es12 vss npn13G2 Nx=1
xqs12n mset_p tap12_n es12 vss npn13G2 Nx=1
xtset12 es12 lo0_b hi3_b vbias vdd vss selector_tail w=21.8
xqc12p mclr_n tap12_p ec12 vss npn13G2 Nx=1
xqc12n mclr_p tap12_n ec12 vss npn13G2 Nx=1
xtclear12 ec12 lo0_b hi1_b vbias vdd vss selector_tail w=21.8
* tap 13
xqs13p mset_n tap13_p es13 vss npn13G2 Nx=1
xqs13n mset_p tap13_n es13 vss npn13G2 Nx=1
xtset13 es13 lo1_b hi3_b vbias vdd vss selector_tail w=21.8
xqc13p mclr_n tap13_p ec13 vss npn13G2 Nx=1
xqc13n mclr_p tap13_n ec13 vss npn13G2 Nx=1
xtclear13 ec13 lo1_b hi1_b vbias vdd vss selector_tail w=21.8
* tap 14
xqs14p mset_n tap14_p es14 vss npn13G2 Nx=1
xqs14n mset_p tap14_n es14 vss npn13G2 Nx=1
xtset14 es14 lo2_b hi3_b vbias vdd vss selector_tail w=21.8
xqc14p mclr_n tap14_p ec14 vss npn13G2 Nx=1
xqc14n mclr_p tap14_n ec14 vss npn13G2 Nx=1
xtclear14 ec14 lo2_b hi1_b vbias vdd vss selector_tail w=21.8
* tap 15
xqs15p mset_n tap15_p es15 vss npn13G2 Nx=1
xqs15n mset_p tap15_n es15 vss npn13G2 Nx=1
xtset15 es15 lo3_b hi3_b vbias vdd vss selector_tail w=21.8
xqc15p mclr_n tap15_p ec15 vss npn13G2 Nx=1
xqc15n mclr_p tap15_n ec15 vss npn13G2 Nx=1
xtclear15 ec15 lo3_b hi1_b vbias vdd vss selector_tail w=21.8
* tap 16
xqs16p mset_n tap16_p es16 vss npn13G2 Nx=1
xqs16n mset_p tap16_n es16 vss npn13G2 Nx=1
xtset16 es16 lo0_b hi0_b vbias vdd vss selector_tail w=21.8
xqc16p mclr_n tap16_p ec16 vss npn13G2 Nx=1
xqc16n mclr_p tap16_n ec16 vss npn13G2 Nx=1
xtclear16 ec16 lo0_b hi2_b vbias vdd vss selector_tail w=21.8

* launch_main is loaded like a tap; the static code does not use it
* tap-like load
xqlp vcc launch_main_p el vss npn13G2 Nx=1
xqln vcc launch_main_n el vss npn13G2 Nx=1
* mirror held off
xml el vss vss vss sg13_hv_nmos w=21.8u l=0.5u ad=6.32p as=6.32p pd=44.2u ps=44.2u

* lap code retimed on leading edges, so its timing no longer moves with the pulse width: first is taken at
* tap 3 from the counter, second at tap 11 from first
* 50 uA, twelve clock bases
xf3 tap3_p tap3_n t3_p t3_n vbias vcc vss selector_follower w=3.6
* 50 uA, twelve clock bases
xf11 tap11_p tap11_n t11_p t11_n vbias vcc vss selector_follower w=3.6
* bit 0
* 50 uA, open while the tap is low
xfirst_master0 lap0_p lap0_n t3_n t3_p first_held0_p first_held0_n vbias vcc vss selector_latch w=3.6 l=22.6
* 75 uA, five bases
xfirst_slave0 first_held0_p first_held0_n t3_p t3_n first0_p first0_n vbias vcc vss selector_latch w=5.45 l=15.1
* 50 uA, open while the tap is low
xsecond_master0 first0_p first0_n t11_n t11_p second_held0_p second_held0_n vbias vcc vss selector_latch w=3.6 l=22.6
* 75 uA, four bases
xsecond_slave0 second_held0_p second_held0_n t11_p t11_n second0_p second0_n vbias vcc vss selector_latch w=5.45 l=15.1
xcwf0p first0_p vss cparasitic c=5f
xcwf0n first0_n vss cparasitic c=5f
xcws0p second0_p vss cparasitic c=5f
xcws0n second0_n vss cparasitic c=5f
* bit 1
* 50 uA, open while the tap is low
xfirst_master1 lap1_p lap1_n t3_n t3_p first_held1_p first_held1_n vbias vcc vss selector_latch w=3.6 l=22.6
* 75 uA, five bases
xfirst_slave1 first_held1_p first_held1_n t3_p t3_n first1_p first1_n vbias vcc vss selector_latch w=5.45 l=15.1
* 50 uA, open while the tap is low
xsecond_master1 first1_p first1_n t11_n t11_p second_held1_p second_held1_n vbias vcc vss selector_latch w=3.6 l=22.6
* 75 uA, four bases
xsecond_slave1 second_held1_p second_held1_n t11_p t11_n second1_p second1_n vbias vcc vss selector_latch w=5.45 l=15.1
xcwf1p first1_p vss cparasitic c=5f
xcwf1n first1_n vss cparasitic c=5f
xcws1p second1_p vss cparasitic c=5f
xcws1n second1_n vss cparasitic c=5f
* bit 2
* 50 uA, open while the tap is low
xfirst_master2 lap2_p lap2_n t3_n t3_p first_held2_p first_held2_n vbias vcc vss selector_latch w=3.6 l=22.6
* 75 uA, five bases
xfirst_slave2 first_held2_p first_held2_n t3_p t3_n first2_p first2_n vbias vcc vss selector_latch w=5.45 l=15.1
* 50 uA, open while the tap is low
xsecond_master2 first2_p first2_n t11_n t11_p second_held2_p second_held2_n vbias vcc vss selector_latch w=3.6 l=22.6
* 75 uA, four bases
xsecond_slave2 second_held2_p second_held2_n t11_p t11_n second2_p second2_n vbias vcc vss selector_latch w=5.45 l=15.1
xcwf2p first2_p vss cparasitic c=5f
xcwf2n first2_n vss cparasitic c=5f
xcws2p second2_p vss cparasitic c=5f
xcws2n second2_n vss cparasitic c=5f

* lap match: every mismatching bit pulls the match node down 0.15 V
* 0.15 V a mismatched bit
xrms match_set vcc vss rppd w=1u l=5.5u
xrmc match_clear vcc vss rppd w=1u l=5.5u
* half a bit below vcc
xrref vref_match vcc vss rppd w=1u l=5.5u
* half the bit current
xmref vref_match vbias vss vss sg13_hv_nmos w=3.6u l=0.5u ad=1.04p as=1.04p pd=7.78u ps=7.78u
xcwms match_set vss cparasitic c=3f
xcwmc match_clear vss cparasitic c=3f
* bit 0 is one
xqsfirst0a match_set first0_p esfirst0a vss npn13G2 Nx=1
xqsfirst0b vcc first0_n esfirst0a vss npn13G2 Nx=1
xtsfirst0a esfirst0a set_first_b set0 vbias vdd vss selector_tail w=7.3
* bit 0 is zero
xqsfirst0c match_set first0_n esfirst0c vss npn13G2 Nx=1
xqsfirst0d vcc first0_p esfirst0c vss npn13G2 Nx=1
xtsfirst0c esfirst0c set_first_b set0_b vbias vdd vss selector_tail w=7.3
* bit 0 is one
xqssecond0a match_set second0_p essecond0a vss npn13G2 Nx=1
xqssecond0b vcc second0_n essecond0a vss npn13G2 Nx=1
xtssecond0a essecond0a set_first set0 vbias vdd vss selector_tail w=7.3
* bit 0 is zero
xqssecond0c match_set second0_n essecond0c vss npn13G2 Nx=1
xqssecond0d vcc second0_p essecond0c vss npn13G2 Nx=1
xtssecond0c essecond0c set_first set0_b vbias vdd vss selector_tail w=7.3
* bit 1 is one
xqsfirst1a match_set first1_p esfirst1a vss npn13G2 Nx=1
xqsfirst1b vcc first1_n esfirst1a vss npn13G2 Nx=1
xtsfirst1a esfirst1a set_first_b set1 vbias vdd vss selector_tail w=7.3
* bit 1 is zero
xqsfirst1c match_set first1_n esfirst1c vss npn13G2 Nx=1
xqsfirst1d vcc first1_p esfirst1c vss npn13G2 Nx=1
xtsfirst1c esfirst1c set_first_b set1_b vbias vdd vss selector_tail w=7.3
* bit 1 is one
xqssecond1a match_set second1_p essecond1a vss npn13G2 Nx=1
xqssecond1b vcc second1_n essecond1a vss npn13G2 Nx=1
xtssecond1a essecond1a set_first set1 vbias vdd vss selector_tail w=7.3
* bit 1 is zero
xqssecond1c match_set second1_n essecond1c vss npn13G2 Nx=1
xqssecond1d vcc second1_p essecond1c vss npn13G2 Nx=1
xtssecond1c essecond1c set_first set1_b vbias vdd vss selector_tail w=7.3
* bit 2 is one
xqsfirst2a match_set first2_p esfirst2a vss npn13G2 Nx=1
xqsfirst2b vcc first2_n esfirst2a vss npn13G2 Nx=1
xtsfirst2a esfirst2a set_first_b set2 vbias vdd vss selector_tail w=7.3
* bit 2 is zero
xqsfirst2c match_set first2_n esfirst2c vss npn13G2 Nx=1
xqsfirst2d vcc first2_p esfirst2c vss npn13G2 Nx=1
xtsfirst2c esfirst2c set_first_b set2_b vbias vdd vss selector_tail w=7.3
* bit 2 is one
xqssecond2a match_set second2_p essecond2a vss npn13G2 Nx=1
xqssecond2b vcc second2_n essecond2a vss npn13G2 Nx=1
xtssecond2a essecond2a set_first set2 vbias vdd vss selector_tail w=7.3
* bit 2 is zero
xqssecond2c match_set second2_n essecond2c vss npn13G2 Nx=1
xqssecond2d vcc second2_p essecond2c vss npn13G2 Nx=1
xtssecond2c essecond2c set_first set2_b vbias vdd vss selector_tail w=7.3
* bit 0 is one
xqcfirst0a match_clear first0_p ecfirst0a vss npn13G2 Nx=1
xqcfirst0b vcc first0_n ecfirst0a vss npn13G2 Nx=1
xtcfirst0a ecfirst0a set_first clear0 vbias vdd vss selector_tail w=7.3
* bit 0 is zero
xqcfirst0c match_clear first0_n ecfirst0c vss npn13G2 Nx=1
xqcfirst0d vcc first0_p ecfirst0c vss npn13G2 Nx=1
xtcfirst0c ecfirst0c set_first clear0_b vbias vdd vss selector_tail w=7.3
* bit 0 is one
xqcsecond0a match_clear second0_p ecsecond0a vss npn13G2 Nx=1
xqcsecond0b vcc second0_n ecsecond0a vss npn13G2 Nx=1
xtcsecond0a ecsecond0a set_first_b clear0 vbias vdd vss selector_tail w=7.3
* bit 0 is zero
xqcsecond0c match_clear second0_n ecsecond0c vss npn13G2 Nx=1
xqcsecond0d vcc second0_p ecsecond0c vss npn13G2 Nx=1
xtcsecond0c ecsecond0c set_first_b clear0_b vbias vdd vss selector_tail w=7.3
* bit 1 is one
xqcfirst1a match_clear first1_p ecfirst1a vss npn13G2 Nx=1
xqcfirst1b vcc first1_n ecfirst1a vss npn13G2 Nx=1
xtcfirst1a ecfirst1a set_first clear1 vbias vdd vss selector_tail w=7.3
* bit 1 is zero
xqcfirst1c match_clear first1_n ecfirst1c vss npn13G2 Nx=1
xqcfirst1d vcc first1_p ecfirst1c vss npn13G2 Nx=1
xtcfirst1c ecfirst1c set_first clear1_b vbias vdd vss selector_tail w=7.3
* bit 1 is one
xqcsecond1a match_clear second1_p ecsecond1a vss npn13G2 Nx=1
xqcsecond1b vcc second1_n ecsecond1a vss npn13G2 Nx=1
xtcsecond1a ecsecond1a set_first_b clear1 vbias vdd vss selector_tail w=7.3
* bit 1 is zero
xqcsecond1c match_clear second1_n ecsecond1c vss npn13G2 Nx=1
xqcsecond1d vcc second1_p ecsecond1c vss npn13G2 Nx=1
xtcsecond1c ecsecond1c set_first_b clear1_b vbias vdd vss selector_tail w=7.3
* bit 2 is one
xqcfirst2a match_clear first2_p ecfirst2a vss npn13G2 Nx=1
xqcfirst2b vcc first2_n ecfirst2a vss npn13G2 Nx=1
xtcfirst2a ecfirst2a set_first clear2 vbias vdd vss selector_tail w=7.3
* bit 2 is zero
xqcfirst2c match_clear first2_n ecfirst2c vss npn13G2 Nx=1
xqcfirst2d vcc first2_p ecfirst2c vss npn13G2 Nx=1
xtcfirst2c ecfirst2c set_first clear2_b vbias vdd vss selector_tail w=7.3
* bit 2 is one
xqcsecond2a match_clear second2_p ecsecond2a vss npn13G2 Nx=1
xqcsecond2b vcc second2_n ecsecond2a vss npn13G2 Nx=1
xtcsecond2a ecsecond2a set_first_b clear2 vbias vdd vss selector_tail w=7.3
* bit 2 is zero
xqcsecond2c match_clear second2_n ecsecond2c vss npn13G2 Nx=1
xqcsecond2d vcc second2_p ecsecond2c vss npn13G2 Nx=1
xtcsecond2c ecsecond2c set_first_b clear2_b vbias vdd vss selector_tail w=7.3

* lap-match gates: the match is latched while the tap is low, so a pulse passes whole or not at all
xfset mset_p mset_n mset_sp mset_sn vbias vcc vss selector_follower w=3.6
* the latch closes a little after the gate opens and opens after the gate has closed
* clock delay, 30 ps
xrdsetp mset_sp mset_dp vss rppd w=1u l=11.3u
xrdsetn mset_sn mset_dn vss rppd w=1u l=11.3u
xcdsetp mset_dp vss cparasitic c=4f
xcdsetn mset_dn vss cparasitic c=4f
xlset match_set vref_match mset_dn mset_dp held_set_p held_set_n vbias vcc vss selector_latch w=10.9 l=7.4
xaset mset_sp mset_sn held_set_p held_set_n set_p set_n vbias vcc vss selector_and w=14.5 l=5.5
xfclear mclr_p mclr_n mclr_sp mclr_sn vbias vcc vss selector_follower w=3.6
* the latch closes a little after the gate opens and opens after the gate has closed
* clock delay, 30 ps
xrdclearp mclr_sp mclr_dp vss rppd w=1u l=11.3u
xrdclearn mclr_sn mclr_dn vss rppd w=1u l=11.3u
xcdclearp mclr_dp vss cparasitic c=4f
xcdclearn mclr_dn vss cparasitic c=4f
xlclear match_clear vref_match mclr_dn mclr_dp held_clear_p held_clear_n vbias vcc vss selector_latch w=10.9 l=7.4
xaclear mclr_sp mclr_sn held_clear_p held_clear_n clear_p clear_n vbias vcc vss selector_and w=14.5 l=5.5

* set/clear flip-flop, clear first: out rises with set and falls with clear
xfclr clear_p clear_n clear_sp clear_sn vbias vcc vss selector_follower w=3.6
* load, 0.3 V swing
xrop out_p vcc vss rppd w=1u l=3.7u
xron out_n vcc vss rppd w=1u l=3.7u
* 0.12 V below vcc, nearer the high level, so a released clear leaves a zero
xrsr vref_sr vcc vss rppd w=1u l=7.4u
* 50 uA reference
xmsr vref_sr vbias vss vss sg13_hv_nmos w=3.6u l=0.5u ad=1.04p as=1.04p pd=7.78u ps=7.78u
* clear pair
xqrp clear_cascode clear_sp srtail vss npn13G2 Nx=1
* cascode, base at vcc, level with the upper stage: keeps the clear pair under 1.6 V
xqrcascode out_p vcc clear_cascode vss npn13G2 Nx=1
xqrn srup clear_sn srtail vss npn13G2 Nx=1
* set input
xqset out_n set_p srup vss npn13G2 Nx=1
* holds a one
xqhold out_n out_p srup vss npn13G2 Nx=1
* holds a zero
xqref out_p vref_sr srup vss npn13G2 Nx=1
* flip-flop tail
xmsrt srtail vbias vss vss sg13_hv_nmos w=21.8u l=0.5u ad=6.32p as=6.32p pd=44.2u ps=44.2u
* keeps the upper stage awake while clear is high, so it takes the current back at once
xmbleed srup vbias vss vss sg13_hv_nmos w=1.8u l=0.5u ad=0.522p as=0.522p pd=4.18u ps=4.18u
xcwop out_p vss cparasitic c=3f
xcwon out_n vss cparasitic c=3f
.ends selector
