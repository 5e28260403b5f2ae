.include lna_core.spice
.include lna_bias.spice
.include inductor.spice

* inductor values from make tune (caudal_notch/tune.py), whose last run is in doc/runs.rst
.param l_g=4.85n l_s=0.55n l_d=17.5n l_1=3.9n l_2=3.1n l_3=1.45n

.subckt caudal_notch rfin_p rfin_n rfout_p rfout_n en iref vdd vss cs
xcore rfin_p rfin_n in_p in_n g_p g_n s_p s_n d_p d_n x_p x_n a_p a_n b_p b_n
+ t1_p t2_p t1_n t2_n rfout_p rfout_n vg1 vcas vsink en vdd vss cs lna_core
xbias iref vg1 vcas vsink vdd vss lna_bias

* gate and source inductors
xlgp in_p g_p vss spiral l={l_g}
xlgn in_n g_n vss spiral l={l_g}
xlsp s_p cs vss spiral l={l_s}
xlsn s_n cs vss spiral l={l_s}

* drain loads
xldp vdd d_p vss spiral l={l_d}
xldn vdd d_n vss spiral l={l_d}

* notch tank
xl2p x_p a_p vss spiral l={l_2}
xl1p a_p b_p vss spiral l={l_1}
xl2n x_n a_n vss spiral l={l_2}
xl1n a_n b_n vss spiral l={l_1}

* output trap
xl3p t1_p t2_p vss spiral l={l_3}
xl3n t1_n t2_n vss spiral l={l_3}
.ends caudal_notch
