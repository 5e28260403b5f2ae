.subckt notch_tank ap an bp bn en enb vdd vss
* tank capacitors
xc1p ap bp cap_cmim w=84.75u l=84.75u ; c1, with l1 and l2 sets f_stop at 1.25 ghz
xc1n an bn cap_cmim w=84.75u l=84.75u

* switch behind dc blocks
xcbp bp mp cap_cmim w=81.6u l=81.6u ; c_b, 10 pf, 13 ohm at 1.25 ghz, which l1 and l2 absorb
xcbn bn mn cap_cmim w=81.6u l=81.6u
xs1 mp sg mn vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u ; 500 um for ron below 4 ohm at slow_cold
xs2 mp sg mn vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u
xs3 mp sg mn vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u
xs4 mp sg mn vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u
xrmp mp vss vss rppd w=0.5u l=9u ; 4.7 kohm holds the channel at 0 v, so the gate drive is the whole supply
xrmn mn vss vss rppd w=0.5u l=9u

* notch-off switch, a_p to a_n with no dc blocks
xrs2p ap s2p vss rsil w=20u l=5.86u ; 2.5 ohm with contacts, damps the notch-off state near 0.5 ghz, where s2 alone leaves x a lossless inductive load
xs2a s2p sg2 s2n vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u ; joins a_p and a_n while the notch is off, so each cascode node sees only l2 and the tank's open branch hangs off a differential ground. Its channel sits at the cascode node's dc level.
xs2b s2p sg2 s2n vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u
xs2c s2p sg2 s2n vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u
xs2d s2p sg2 s2n vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u
xs2e s2p sg2 s2n vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u
xs2f s2p sg2 s2n vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u
xrs2n s2n an vss rsil w=20u l=5.86u ; with xrs2p, 5 ohm in series with s2 to damp the notch-off state
xrsg2 enb sg2 vss rppd w=0.5u l=9u ; 4.7 kohm gate feed from the inverted enable

* enable buffer
xinv1n enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinv1p enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinv2n enbuf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinv2p enbuf enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrsg enbuf sg vss rppd w=0.5u l=9u ; gate resistor keeps the buffer off the rf path
.ends notch_tank
