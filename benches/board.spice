* the ip on its package: bond wires on vdd and vss, reference current from the board supply
* iref_step raises the reference by 10% from that time on, for the loop bench
.param iref_step=1 bond=0 bondl=1
.subckt board rfin_p rfin_n rfout_p rfout_n en supply
xlvdd supply vdd inductor l=1n
xlvss vss 0 inductor l=1n
* the reference on the board needs 0.9 v of supply to deliver its full current
biref supply iref i=100u*min(1, max(0, v(supply)/0.9))*(1 + 0.1*(time > iref_step))
xdut rfin_p rfin_n rfout_p rfout_n en iref vdd vss cs caudal_notch
* ground bond of the input pair: a wire (bond=0) or the specification's lumped package ground with q of 8 at 1.34 ghz and no dc path (bond=1)
lbond cs bond_mid {3n*bondl}
rbond bond_mid 0 {bond > 0.5 ? 1m : 0.15}
rbondq cs 0 {bond > 0.5 ? 8*6.2831853*1.34e9*3n*bondl : 1e9}
.ends board
