.include lna_core.spice
.include lna_bias.spice
.include inductor.spice

* inductor values from make tune (caudal_notch/tune.py), whose last run is in doc/runs.rst
.param l_g=4.74n l_s=0.573n l_cm=2n l_d=24.9n l_1=4.03n l_2=3.98n l_3=1.38n

.subckt caudal_notch rfin_p rfin_n rfout_p rfout_n en iref vdd vss
xcore rfin_p rfin_n in_p in_n g_p g_n s_p s_n d_p d_n x_p x_n a_p a_n b_p b_n
+ t1_p t2_p t1_n t2_n rfout_p rfout_n vg1 vcas vsink en vdd vss lna_core
xbias iref vg1 vcas vsink vdd vss lna_bias

* gate and source inductors
xlgp in_p g_p inductor l={l_g}
xlgn in_n g_n inductor l={l_g}
xlsp s_p cs inductor l={l_s}
xlsn s_n cs inductor l={l_s}
xlcm cs pkg inductor l={l_cm} ; common-mode degeneration, cs is a virtual ground for the signal
xlpkg pkg vss inductor l=1n ; package ground of the input pair

* drain loads
xldp vdd d_p inductor l={l_d}
xldn vdd d_n inductor l={l_d}

* notch tank
xl2p x_p a_p inductor l={l_2}
xl1p a_p b_p inductor l={l_1}
xl2n x_n a_n inductor l={l_2}
xl1n a_n b_n inductor l={l_1}

* output trap
xl3p t1_p t2_p inductor l={l_3}
xl3n t1_n t2_n inductor l={l_3}
.ends caudal_notch
