caudal_notch enable toggled while three tones are present
.include cells/caudal_notch.spice
.include benches/board.spice

* klu solves the extracted core several times faster than the default sparse solver
.option klu

* en rises after power-up, falls at 0.85 us and rises again at 0.95 us, with 50 ps edges
vsupply supply 0 pwl(0 0 20n {vdd})
ven enable 0 pwl(0 0 0.5u 0 0.50005u {vdd} 0.85u {vdd} 0.85005u 0 0.95u 0 0.95005u {vdd})
ren enable en 50
xboard rfin_p rfin_n rfout_p rfout_n en supply board

.include benches/tones.spice

.control
save v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
tran 20p 1.05u 0 1n
let vout = v(rfout_p) - v(rfout_n)
let vsrc = v(emf_p) - v(emf_n)
set wr_singlescale
set wr_vecnames
wrdata enable.dat vout vsrc
.endc
.end
