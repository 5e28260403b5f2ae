caudal_notch power-up, enable and three tones
.include cells/caudal_notch.spice
.include benches/board.spice

* klu solves the extracted core several times faster than the default sparse solver
.option klu
.param notch=1 tone_start=0.8e-6

* supply ramp, enable once the bias has settled
vsupply supply 0 pwl(0 0 20n {vdd})
ven enable 0 pwl(0 0 0.5u 0 0.50005u {notch*vdd})
ren enable en 50
xboard rfin_p rfin_n rfout_p rfout_n en supply board

.include benches/tones.spice

.control
save v(rfout_p) v(rfout_n) v(emf_p) v(emf_n) v(supply) i(vsupply)
* the step is free to grow through power-up; the error control holds it short once the tones start
tran 20p 0.85u 0 1n
let vout = v(rfout_p) - v(rfout_n)
let vsrc = v(emf_p) - v(emf_n)
let idd = -i(vsupply)
let vdd = v(supply)
set wr_singlescale
set wr_vecnames
wrdata function.dat vout vsrc idd vdd
.endc
.end
