.subckt lna_bias iref vg1 vcas vsink vdd vss
* reference mirror
xmref iref iref vss vss sg13_lv_nmos w=96u l=2u ng=12 ad=18.2p as=20.6p pd=101u ps=117u ; 8.3 ua per finger, long channel for output resistance
xmnk pmos_gate vcas mirror_tap vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; cascode holds the xmn drain near the xmref drain
xmn mirror_tap iref vss vss sg13_lv_nmos w=24u l=2u ng=3 ad=5.76p as=5.76p pd=33.4u ps=33.4u ; 3 of 12 fingers, 25 ua for the pmos mirror
xmnc cascode_gate iref vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u ; one finger, 8.3 ua for the cascode bias
xmls vg1 iref vss vss sg13_lv_nmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u ; two fingers, 16.6 ua through xrls

* pmos mirror
xmp0 pmos_gate pmos_gate vdd vdd sg13_lv_pmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u ; 4.2 ua per finger, gm/id near 16
xmp1 drive pmos_gate vdd vdd sg13_lv_pmos w=290u l=1u ng=29 ad=56.6p as=56.6p pd=311u ps=311u ; 121 ua, replica current for 6 ma in m1 plus the xmls current, centred over the corners
xmp4 vsink pmos_gate vdd vdd sg13_lv_pmos w=350u l=1u ng=35 ad=68p as=68p pd=374u ps=374u ; 146 ua, the m4 ratio centred over its drain swing

* cascode bias
xmpc0 cascode_gate cascode_gate vdd vdd sg13_lv_pmos w=100u l=0.5u ng=5 ad=22p as=22p pd=122u ps=122u ; deep weak inversion for headroom under vcas
xmpc vcas cascode_gate vdd vdd sg13_lv_pmos w=200u l=0.5u ng=10 ad=38p as=44p pd=204u ps=244u ; twice xmpc0, about 17 ua
xmc vcas vcas cascode_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; m2 type near two thirds of its current density
xrc cascode_tail vss vss rppd w=1u l=49u ; about 12.5 kohm, puts x near 0.3 v with the wide m2 and leaves xmpc room under vcas

* input replica
xm2r drive vcas replica_drain vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; two m2 fingers, near the density of m2
xm1r replica_drain vg1 replica_source vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; 1/60 of m1, two 5 um fingers
xrs replica_source vss vss rsil w=1u l=25.4u ; 200 ohm, 60 times the core source resistance with lcm and lpkg
xrls drive vg1 vss rppd w=1u l=18u ; 80 mv shift keeps xm2r saturated at low vg1, low enough in impedance to settle the gate feeds
xcff drive vg1 cap_cmim w=36u l=36u ; 2 pf, shorts xrls for the replica loop

* sink replica
xm4r vsink vsink vss vss sg13_lv_nmos w=5u l=0.26u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1/24 of m4, one 5 um finger
xcs vsink vss cap_cmim w=30u l=30u ; 1.35 pf on vsink
.ends lna_bias
