caudal_notch two tones near 2 ghz for the third-order intercept
.include cells/caudal_notch.spice
.include benches/board.spice

.option klu
.param pin_dbm=-20
* peak emf a side for pin_dbm of available power a tone from the 100 ohm differential source
.param pin_level={pin_dbm}
.param emf={sqrt(8*100*1e-3*pwr(10, pin_level/10))/2}

vsupply supply 0 pwl(0 0 20n {vdd})
ven en 0 pwl(0 0 0.5u 0 0.50005u {vdd})
xboard rfin_p rfin_n rfout_p rfout_n en supply board

vap emf_p tp sin(0 {emf} 1.99g 0.8u)
vbp tp 0 sin(0 {emf} 2.01g 0.8u)
van emf_n tn sin(0 {-emf} 1.99g 0.8u)
vbn tn 0 sin(0 {-emf} 2.01g 0.8u)
rsp emf_p rfin_p 50
rsn emf_n rfin_n 50
rlp rfout_p 0 50
rln rfout_n 0 50

.control
save v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
tran 10p 0.86u 0 1n
let vout = v(rfout_p) - v(rfout_n)
let vsrc = v(emf_p) - v(emf_n)
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat vout vsrc
.endc
.end
