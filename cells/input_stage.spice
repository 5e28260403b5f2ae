.subckt input_stage g s x d vg1 vcas vdd vss
* common source, four instances for matching
* m1 and m2 take the kit's rf model, whose gate and substrate resistance set the noise
xm1a x g s vss sg13_lv_nmos w=150u l=0.13u ng=30 ad=28.5p as=30p pd=161u ps=172u rfmode=1 ; 600 um at 6 ma puts gm/id near 13 and x near 0.25 v
xm1b x g s vss sg13_lv_nmos w=150u l=0.13u ng=30 ad=28.5p as=30p pd=161u ps=172u rfmode=1
xm1c x g s vss sg13_lv_nmos w=150u l=0.13u ng=30 ad=28.5p as=30p pd=161u ps=172u rfmode=1
xm1d x g s vss sg13_lv_nmos w=150u l=0.13u ng=30 ad=28.5p as=30p pd=161u ps=172u rfmode=1

* cascode
xm2a d vcas x vss sg13_lv_nmos w=250u l=0.13u ng=50 ad=47.5p as=49p pd=269u ps=280u rfmode=1 ; 500 um keeps gm2 high, so its noise through c_x stays low above the upper pass peak
xm2b d vcas x vss sg13_lv_nmos w=250u l=0.13u ng=50 ad=47.5p as=49p pd=269u ps=280u rfmode=1

* match and load
xcex g s cap_cmim w=21.7u l=21.7u ; adds to cgs so lg + ls resonate between the bands
xcx x vss cap_cmim w=39.3u l=39.3u ; mim part of c_x, device caps make up the rest
xrd vdd d vss rppd w=5u l=4.3u ; 240 ohm, 21 um2 of rppd for matching
xrg vg1 g vss rppd w=0.5u l=4.5u ; 2.4 kohm gate feed, 48 times the source impedance, so its noise stays near 2 % of the output noise, and with about 15 pf at the gate it settles the bias within 0.5 us
xcvcas vcas vss cap_cmim w=30u l=30u ; 1.35 pf, the cascode gate's rf ground
.ends input_stage
