.subckt output_buffer d o g t1 t2 rfout enb vsink vdd vss
* source follower
xm3a vdd d o vss sg13_lv_nmos w=50u l=0.13u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u ; 100 um at 3.5 ma, vgs near 0.7 v
xm3b vdd d o vss sg13_lv_nmos w=50u l=0.13u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
xm4a o vsink vss vss sg13_lv_nmos w=60u l=0.26u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u ; sink, long channel for output resistance
xm4b o vsink vss vss sg13_lv_nmos w=60u l=0.26u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u

* selective feedback
xrf o f vss rppd w=4u l=7.66u ; 510 ohm, sets the match with lg, ls and cgs1, 31 um2 for matching
xcfb f g cap_cmim w=50u l=50u ; 3.75 pf, 51 ohm at 824 mhz against rf, so the loop phase turns little

* output trap, dc blocked on both sides
xcout o t1 cap_cmim w=90u l=90u ; 12.2 pf, 8 ohm at 1.57 ghz, where the trap above its resonance already puts 25 to 33 ohm of capacitive reactance in series with the load
xc3 t1 t2 cap_cmim w=90u l=90u ; c3 with l3 traps 1.25 ghz outside the loop
xs3a t1 sg t2 vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u ; shorts the trap when the notch is off, 500 um as s for ron below 4 ohm
xs3b t1 sg t2 vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u
xs3c t1 sg t2 vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u
xs3d t1 sg t2 vss sg13_lv_nmos w=125u l=0.13u ng=25 ad=24.5p as=24.5p pd=140u ps=140u
xrt1 t1 vss vss rppd w=0.5u l=9u ; 4.7 kohm holds the trap at 0 v, far above the trap's 80 ohm at resonance
xrsg enb sg vss rppd w=0.5u l=9u ; gate feed, keeps the inverter off the rf path
xcdc t2 rfout cap_cmim w=90u l=90u ; keeps a biased mixer input off the s3 channel, sized as cout
.ends output_buffer
