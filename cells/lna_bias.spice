.subckt lna_bias iref vg1 vcas vsink vdd vss
* replica of m1 under an m2 replica, fed by iref itself
* iref splits evenly between the replica and its copy, so no mirror sits between iref and m1
xm2r iref vcas replica_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; one m2 finger, near the density of m2
xm1r replica_drain vg1 replica_source vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=3.4p as=5.1p pd=21.4u ps=32u ; three 5 um fingers at 50 ua, 1/80 of m1's width, so m1 runs near 120 times its current with the source resistors below
xrs replica_source vss vss rppd w=2u l=2.8u ; about 365 ohm puts m1 at 6 ma at typical; m1's own source sees only ls and the ground bond, below 1 ohm
xm1s vg1 vg1 shift_source vss sg13_lv_nmos w=11.7u l=0.13u ng=3 ad=2.6p as=3.9p pd=17.2u ps=25.8u ; a diode copy sinks the level-shift current; its vds is vg1, so it stays saturated at every corner, and 3.9 um fingers offset its higher vds
xrss shift_source vss vss rppd w=2u l=2.8u
xrls iref vg1 vss rppd w=1u l=14u ; 3.7 kohm, a 185 mv shift that keeps xm2r saturated at low vg1, which the wide replica lowers further at fast and hot
xcff iref vg1 cap_cmim w=20u l=20u ; 0.6 pf across xrls for the replica loop

* current for the pmos mirror, a cascoded copy of the replica stack, so it does not move with the pmos diode's voltage
xm2n mirror_drain vcas mirror_mid vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmn mirror_mid vg1 mirror_source vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=3.4p as=5.1p pd=21.4u ps=32u ; 50 ua, the replica's current
xrn mirror_source vss vss rppd w=2u l=2.8u
xmp0 mirror_drain mirror_drain vdd vdd sg13_lv_pmos w=180u l=0.5u ng=36 ad=34p as=36p pd=207u ps=218u ; 1.4 ua per 5 um finger, so xmpc keeps its margin at 1.08 v, short for a fast mirror
xmp4 vsink mirror_drain vdd vdd sg13_lv_pmos w=530u l=0.5u ng=106 ad=100p as=102p pd=594u ps=604u ; about 155 ua at typical, 3.6 ma in m4
xmpc vcas mirror_drain vdd vdd sg13_lv_pmos w=320u l=0.5u ng=64 ad=61p as=62p pd=363u ps=373u ; about 90 ua in the vcas leg

* cascode bias
xmc vcas vcas cascode_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.4u ; m2 type near two thirds of its current density
xrc cascode_tail vss vss rppd w=1u l=11.1u ; about 2.9 kohm, puts x near 0.29 v with the wide m2 and leaves xmpc room under vcas
xcs vcas vss cap_cmim w=30u l=30u

* sink replica
xm4r vsink vsink vss vss sg13_lv_nmos w=5u l=0.26u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1/24 of m4, one 5 um finger
xcsink vsink vss cap_cmim w=30u l=30u ; 1.35 pf on vsink

* start-up, a current comparator
* ok stays low while the pmos mirror carries less than about half its current, and meanwhile xmsu and xmsg pull vcas and vg1 up
xmpk ok mirror_drain vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=4.8p pd=21.6u ps=27.8u ; 1/9 of xmp0, near 5.6 ua at full current
xmnk ok vg1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long, 2 to 3.3 ua at the final vg1, so ok rises once the mirror passes 35 to 55 % of its current
xcok ok vss cap_cmim w=10u l=10u ; 0.15 pf holds ok low while the supply ramps, so the pull-ups start fully on
xmsu vcas ok vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmsg vg1 ok vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=8.5p pd=43u ps=49u ; strong, so vg1 is charged within 20 ns

* wire loads
xwiref iref vss cparasitic c=20f
xwvg1 vg1 vss cparasitic c=40f
xwvcas vcas vss cparasitic c=40f
xwvsink vsink vss cparasitic c=40f
xwmirror mirror_drain vss cparasitic c=20f
xwok ok vss cparasitic c=5f

.ends lna_bias
