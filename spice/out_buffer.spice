.subckt out_buffer in_p in_n out_p out_n vcc vss

* bias
* 55 uA reference
xrb vcc vbias vss rppd w=0.5u l=52u
* reference diode
xmb vbias vbias vss vss sg13_hv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* followers
* follower
xqfp vcc in_p shift_p vss npn13G2 Nx=1
* follower
xqfn vcc in_n shift_n vss npn13G2 Nx=1
* 0.1 mA sink
xmfp shift_p vbias vss vss sg13_hv_nmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.6u ps=16.6u
* 0.1 mA sink
xmfn shift_n vbias vss vss sg13_hv_nmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.6u ps=16.6u
xcwfp shift_p vss cparasitic c=2f
xcwfn shift_n vss cparasitic c=2f

* output pair
* 167 ohm, 0.3 V swing
xrp out_p vcc vss rppd w=4u l=2.3u
* 167 ohm, 0.3 V swing
xrn out_n vcc vss rppd w=4u l=2.3u
* 1.75 mA, near peak ft
xqp cascode_n shift_p tail vss npn13G2 Nx=2
* 1.75 mA, near peak ft
xqn cascode_p shift_n tail vss npn13G2 Nx=2
* cascode, base at vcc: keeps the pair under 1.6 V
xqcp out_n vcc cascode_n vss npn13G2 Nx=2
* cascode, base at vcc: keeps the pair under 1.6 V
xqcn out_p vcc cascode_p vss npn13G2 Nx=2
* 1.75 mA tail
xmt tail vbias vss vss sg13_hv_nmos w=165u l=0.5u ad=47.9p as=47.9p pd=331u ps=331u
xcwp out_p vss cparasitic c=5f
xcwn out_n vss cparasitic c=5f
.ends out_buffer
