caudal_notch on resistance of the switches s and s3
* the top cell with the tank and trap coils opened, so each switch is alone between its nets
* (make switch-top). A large l would not open them, since the coil model's capacitance grows with l
.include benches/switch_top.spice
.include benches/board.spice

* klu solves the extracted core several times faster than the default sparse solver
.option klu

vsupply supply 0 {vdd}
ven en 0 {vdd}
xboard rfin_p rfin_n rfout_p rfout_n en supply board
rsp rfin_p 0 50
rsn rfin_n 0 50
* dc returns only, so no load sits in parallel with s3
rlp rfout_p 0 1meg
rln rfout_n 0 1meg

* test currents into b_p (s) and into t1_p (s3)
itank xboard.xdut.b_n xboard.xdut.b_p dc 0 ac 1
itrap xboard.xdut.t2_p xboard.xdut.t1_p dc 0 ac 0

.control
* only the four nets that the figures read are kept; with every vector of the extracted core
* the single-point runs held 1.1 GB
save xboard.xdut.b_p xboard.xdut.b_n xboard.xdut.t1_p xboard.xdut.t2_p
* s in series with both c_b at 3 ghz, where they add 10.6 ohm of reactance and no resistance
ac lin 1 3e9 3e9
let ron_s_ohm = real(v(xboard.xdut.b_p) - v(xboard.xdut.b_n))
echo "ron_s_ohm = $&ron_s_ohm"

* s3 in parallel with c3, read from the admittance with the notch off
alter ven dc = 0
alter itank ac = 0
alter itrap ac = 1
ac lin 1 1e9 1e9
let admittance = 1 / (v(xboard.xdut.t1_p) - v(xboard.xdut.t2_p))
let ron_s3_ohm = 1 / real(admittance)
echo "ron_s3_ohm = $&ron_s3_ohm"
.endc
.end
