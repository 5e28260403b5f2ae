.subckt lna_bias iref vg1 vcas vsink vdd vss
* replica of m1 under an m2 replica, fed by iref itself
* iref splits evenly between the replica and its copy, so no mirror sits between iref and m1
xm2r iref vcas replica_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; one m2 finger, near the density of m2
xm1r replica_drain vg1 replica_source vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1/120 of m1 at 50 ua
xrs replica_source vss vss rppd w=2u l=2.3u ; 300 ohm puts m1 at 6 ma at typical, below the 390 ohm that scales the source resistance of m1
xm2s vg1 vcas shift_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; a copy of the replica stack sinks the level-shift current
xm1s shift_drain vg1 shift_source vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xrss shift_source vss vss rppd w=2u l=2.3u
xrls iref vg1 vss rppd w=1u l=9u ; 2.4 kohm, a 120 mv shift that keeps xm2r saturated at low vg1
xcff iref vg1 cap_cmim w=20u l=20u ; 0.6 pf across xrls for the replica loop

* current for the pmos mirror
* no cascode here, so the mirror and vcas cannot rest at zero
xmn mirror_drain vg1 mirror_source vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; about 55 ua, above the replica's 50 ua by its higher vds
xrn mirror_source vss vss rppd w=2u l=2.3u
xmp0 mirror_drain mirror_drain vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24 ad=23p as=25p pd=138u ps=150u ; 2 ua per 5 um finger, low vdsat for xmpc, short for a fast mirror
xmp4 vsink mirror_drain vdd vdd sg13_lv_pmos w=280u l=0.5u ng=56 ad=53p as=55p pd=314u ps=324u ; about 146 ua at typical, 3.5 ma in m4
xmpc vcas mirror_drain vdd vdd sg13_lv_pmos w=160u l=0.5u ng=32 ad=30p as=31p pd=182u ps=186u ; about 70 ua, which charges the vcas decoupling within 0.1 us

* cascode bias
xmc vcas vcas cascode_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.4u ; m2 type near two thirds of its current density
xrc cascode_tail vss vss rppd w=1u l=10.75u ; about 2.75 kohm, puts x near 0.3 v with the wide m2 and leaves xmpc room under vcas
xcs vcas vss cap_cmim w=30u l=30u

* sink replica
xm4r vsink vsink vss vss sg13_lv_nmos w=5u l=0.26u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1/24 of m4, one 5 um finger
xcsink vsink vss cap_cmim w=30u l=30u ; 1.35 pf on vsink

* start-up
* while vcas is low, xmsu pulls it up and xmsg charges the gate network, which iref alone would take 0.2 us to charge
xmsp start vcas vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsn start vcas vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbp start_b start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbn start_b start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsu vcas start_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmsg vg1 start_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* wire loads
xwiref iref vss cparasitic c=20f
xwvg1 vg1 vss cparasitic c=40f
xwvcas vcas vss cparasitic c=40f
xwvsink vsink vss cparasitic c=40f
xwmirror mirror_drain vss cparasitic c=20f
xwstart start vss cparasitic c=5f
xwstartb start_b vss cparasitic c=5f

.ends lna_bias
