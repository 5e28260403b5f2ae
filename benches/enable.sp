caudal_notch enable toggled while three tones are present
.include cells/caudal_notch.spice
.include benches/board.spice

* klu solves the extracted core several times faster than the default sparse solver
.option klu

* the supply and en start high from the operating point, since the function bench covers power-up.
* en falls at 50 ns and rises again at 125 ns, with 50 ps edges, so each state holds for 55 ns
* before its 20 ns window, beyond the 50 ns settling rows
.param tone_start=0
vsupply supply 0 {vdd}
ven enable 0 pwl(0 {vdd} 50n {vdd} 50.05n 0 125n 0 125.05n {vdd})
ren enable en 50
xboard rfin_p rfin_n rfout_p rfout_n en supply board

.include benches/tones.spice

.control
save v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
tran 20p 200n 0 1n
let vout = v(rfout_p) - v(rfout_n)
let vsrc = v(emf_p) - v(emf_n)
set wr_singlescale
set wr_vecnames
wrdata enable.dat vout vsrc
.endc
.end
