* the ip on its package: bond wires on vdd and vss, reference current from the board supply
* iref_step raises the reference by 10% from that time on, for the loop bench
.param iref_step=1
.subckt board rfin_p rfin_n rfout_p rfout_n en supply
xlvdd supply vdd inductor l=1n
xlvss vss 0 inductor l=1n
* the reference on the board needs 0.9 v of supply to deliver its full current
biref supply iref i=100u*min(1, max(0, v(supply)/0.9))*(1 + 0.1*(time > iref_step))
xdut rfin_p rfin_n rfout_p rfout_n en iref vdd vss caudal_notch
.ends board
