* the ip on its package: bond wires on vdd and vss, reference current from the board supply
.subckt board rfin_p rfin_n rfout_p rfout_n en supply
xlvdd supply vdd inductor l=1n
xlvss vss 0 inductor l=1n
iref supply iref 100u
xdut rfin_p rfin_n rfout_p rfout_n en iref vdd vss caudal_notch
.ends board
