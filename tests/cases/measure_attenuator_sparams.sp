balanced resistive attenuator, single-ended s-parameters
* differential half circuit is a matched 6.02 dB pi pad (sdd21 = 0.5),
* common half circuit is a 37.5 ohm series resistor (scc21 = 100/137.5)
vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 inn 0 dc 0 ac 1 portnum 2 z0 50
vport3 outp 0 dc 0 ac 1 portnum 3 z0 50
vport4 outn 0 dc 0 ac 1 portnum 4 z0 50
rcross_in inp inn 300
rseries_p inp outp 37.5
rseries_n inn outn 37.5
rcross_out outp outn 300
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 100 0.1e9 10e9
wrdata sparams.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
