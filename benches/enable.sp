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

* wanted 0.9 and 2 ghz, blocker 1.25 ghz, each -40 dbm from 100 ohm
vap emf_p tp1 sin(0 4.47m 0.9g 0.8u)
vbp tp1 tp2 sin(0 4.47m 1.25g 0.8u)
vcp tp2 0 sin(0 4.47m 2g 0.8u)
van emf_n tn1 sin(0 -4.47m 0.9g 0.8u)
vbn tn1 tn2 sin(0 -4.47m 1.25g 0.8u)
vcn tn2 0 sin(0 -4.47m 2g 0.8u)
rsp emf_p rfin_p 50
rsn emf_n rfin_n 50
rlp rfout_p 0 50
rln rfout_n 0 50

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
