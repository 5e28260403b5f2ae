.include lna_core.spice
.include lna_bias.spice
.include inductor.spice

.subckt caudal_notch rfin_p rfin_n rfout_p rfout_n en iref vdd vss
xcore rfin_p rfin_n in_p in_n g_p g_n s_p s_n d_p d_n x_p x_n a_p a_n b_p b_n
+ t1_p t2_p t1_n t2_n rfout_p rfout_n vg1 vcas vsink en vdd vss lna_core
xbias iref vg1 vcas vsink vdd vss lna_bias

* gate and source inductors
xlgp in_p g_p inductor l=4.69n
xlgn in_n g_n inductor l=4.69n
xlsp s_p cs inductor l=0.707n
xlsn s_n cs inductor l=0.707n
xlcm cs pkg inductor l=2n ; common-mode degeneration, cs is a virtual ground for the signal
xlpkg pkg vss inductor l=1n ; package ground of the input pair

* drain loads
xldp vdd d_p inductor l=25n
xldn vdd d_n inductor l=25n

* notch tank
xl2p x_p a_p inductor l=3.5n
xl1p a_p b_p inductor l=3.54n
xl2n x_n a_n inductor l=3.5n
xl1n a_n b_n inductor l=3.54n

* output trap
xl3p t1_p t2_p inductor l=1.31n
xl3n t1_n t2_n inductor l=1.31n
.ends caudal_notch
