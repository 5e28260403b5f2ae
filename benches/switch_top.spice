* written by python3 -m caudal_notch.decks switch-top from cells/caudal_notch.spice: the top cell with
* the coils of the tank and the trap opened, each left as a 1meg dc return
.include ../cells/lna_core.spice
.include ../cells/lna_bias.spice
.include ../cells/inductor.spice
.include ../cells/wire_loads.spice

* each spiral is its own drawn coil (make spiral-coils), at the coil's fitted l; make tune
* (caudal_notch/tune.py), whose last run is in doc/runs.rst, may move l by a few percent
.param l_g=4.89139n l_s=0.541875n l_d=17.75n l_1=3.96285n l_2=3.10392n l_3=1.46604n

* a core track at a pin, whose capacitance is in the extraction: its nominal resistance at
* rsheet_scale 1 and its highest at TopMetal2's 14.5 mohm/sq (1.318), geometric between
.subckt track a b r=0.1 rhigh=0.1
rtrack a b {r*pow(rhigh/r, (rsheet_scale-1)/0.3182)}
.ends track

* a TopMetal2 wire from a core pin to a spiral, half its capacitance at each end
.subckt wire a b sub r=0.1 c=1f
rwire a b {r*rsheet_scale}
ca a sub {c/2}
cb b sub {c/2}
.ends wire

.subckt caudal_notch rfin_p rfin_n rfout_p rfout_n en iref vdd vss cs
xcore rfin_p_c rfin_n_c in_p in_n g_p g_n s_p s_n d_p d_n x_p x_n a_p a_n b_p b_n
+ t1_p t2_p t1_n t2_n rfout_p_c rfout_n_c vg1 vcas vsink en vdd vss cs lna_core
xbias iref vg1 vcas vsink vdd vss lna_bias

* core tracks at the pins (nodes _t), and the wires from the pins to each spiral (nodes _w),
* from make floorplan; M1's gate bus is in series with the g track
xtrfinp rfin_p rfin_p_c track r={track_rfin_p_r} rhigh={track_rfin_p_rhigh}
xtrfinn rfin_n rfin_n_c track r={track_rfin_n_r} rhigh={track_rfin_n_rhigh}
xtrfoutp rfout_p_c rfout_p track r={track_rfout_p_r} rhigh={track_rfout_p_rhigh}
xtrfoutn rfout_n_c rfout_n track r={track_rfout_n_r} rhigh={track_rfout_n_rhigh}

* gate and source inductors
xtinp in_p in_p_t track r={track_in_p_r} rhigh={track_in_p_rhigh}
xtinn in_n in_n_t track r={track_in_n_r} rhigh={track_in_n_rhigh}
xtgp g_p g_p_t track r={track_g_p_r+track_gate_m1_p_r} rhigh={track_g_p_rhigh+track_gate_m1_p_rhigh}
xtgn g_n g_n_t track r={track_g_n_r+track_gate_m1_n_r} rhigh={track_g_n_rhigh+track_gate_m1_n_rhigh}
xwginp in_p_t in_p_w vss wire r={wire_lg_in_r} c={wire_lg_in_c}
xwginn in_n_t in_n_w vss wire r={wire_lg_in_r} c={wire_lg_in_c}
xwggp g_p_t g_p_w vss wire r={wire_lg_g_r} c={wire_lg_g_c}
xwggn g_n_t g_n_w vss wire r={wire_lg_g_r} c={wire_lg_g_c}
xlgp in_p_w g_p_w vss spiral_lg l={l_g}
xlgn in_n_w g_n_w vss spiral_lg l={l_g}
xtsp s_p s_p_t track r={track_s_p_r} rhigh={track_s_p_rhigh}
xtsn s_n s_n_t track r={track_s_n_r} rhigh={track_s_n_rhigh}
xwssp s_p_t s_p_w vss wire r={wire_ls_s_r} c={wire_ls_s_c}
xwssn s_n_t s_n_w vss wire r={wire_ls_s_r} c={wire_ls_s_c}
xwscp cs_p_w cs vss wire r={wire_ls_cs_r} c={wire_ls_cs_c}
xwscn cs_n_w cs vss wire r={wire_ls_cs_r} c={wire_ls_cs_c}
xlsp s_p_w cs_p_w vss spiral_ls l={l_s}
xlsn s_n_w cs_n_w vss spiral_ls l={l_s}

* drain loads
xtdp d_p d_p_t track r={track_d_p_r} rhigh={track_d_p_rhigh}
xtdn d_n d_n_t track r={track_d_n_r} rhigh={track_d_n_rhigh}
xwddp d_p_t d_p_w vss wire r={wire_ld_d_r} c={wire_ld_d_c}
xwddn d_n_t d_n_w vss wire r={wire_ld_d_r} c={wire_ld_d_c}
xwdvp vdd_p_w vdd vss wire r={wire_ld_vdd_r} c={wire_ld_vdd_c}
xwdvn vdd_n_w vdd vss wire r={wire_ld_vdd_r} c={wire_ld_vdd_c}
xldp vdd_p_w d_p_w vss spiral_ld l={l_d}
xldn vdd_n_w d_n_w vss spiral_ld l={l_d}

* notch tank
xtxp x_p x_p_t track r={track_x_p_r} rhigh={track_x_p_rhigh}
xtxn x_n x_n_t track r={track_x_n_r} rhigh={track_x_n_rhigh}
xtap a_p a_p_t track r={track_a_p_r} rhigh={track_a_p_rhigh}
xtan a_n a_n_t track r={track_a_n_r} rhigh={track_a_n_rhigh}
xtbp b_p b_p_t track r={track_b_p_r} rhigh={track_b_p_rhigh}
xtbn b_n b_n_t track r={track_b_n_r} rhigh={track_b_n_rhigh}
xw2xp x_p_t x_p_w vss wire r={wire_l2_x_r} c={wire_l2_x_c}
xw2xn x_n_t x_n_w vss wire r={wire_l2_x_r} c={wire_l2_x_c}
xw2ap a_p_t a2_p_w vss wire r={wire_l2_a_r} c={wire_l2_a_c}
xw2an a_n_t a2_n_w vss wire r={wire_l2_a_r} c={wire_l2_a_c}
xw1ap a_p_t a1_p_w vss wire r={wire_l1_a_r} c={wire_l1_a_c}
xw1an a_n_t a1_n_w vss wire r={wire_l1_a_r} c={wire_l1_a_c}
xw1bp b_p_t b_p_w vss wire r={wire_l1_b_r} c={wire_l1_b_c}
xw1bn b_n_t b_n_w vss wire r={wire_l1_b_r} c={wire_l1_b_c}
rl2p x_p_w a2_p_w 1meg
rl1p a1_p_w b_p_w 1meg
rl2n x_n_w a2_n_w 1meg
rl1n a1_n_w b_n_w 1meg

* output trap
xtt1p t1_p t1_p_t track r={track_t1_p_r} rhigh={track_t1_p_rhigh}
xtt1n t1_n t1_n_t track r={track_t1_n_r} rhigh={track_t1_n_rhigh}
xtt2p t2_p t2_p_t track r={track_t2_p_r} rhigh={track_t2_p_rhigh}
xtt2n t2_n t2_n_t track r={track_t2_n_r} rhigh={track_t2_n_rhigh}
xw31p t1_p_t t1_p_w vss wire r={wire_l3_t1_r} c={wire_l3_t1_c}
xw31n t1_n_t t1_n_w vss wire r={wire_l3_t1_r} c={wire_l3_t1_c}
xw32p t2_p_t t2_p_w vss wire r={wire_l3_t2_r} c={wire_l3_t2_c}
xw32n t2_n_t t2_n_w vss wire r={wire_l3_t2_r} c={wire_l3_t2_c}
rl3p t1_p_w t2_p_w 1meg
rl3n t1_n_w t2_n_w 1meg

* a starting point for the operating point, near its typical values. Without it the first
* newton step finds the cascode nodes x with no conductance (M1 and M2 off, L2 and S2 to no
* ground) and ngspice falls back to gmin stepping: 1,300 to 7,400 iterations and 14 to 86 s
* on the extracted core, against 17 to 36 iterations with it, and an operating point that
* differs by at most 11 uV.
.nodeset v(x_p)=0.28 v(x_n)=0.28 v(d_p)=1.13 v(d_n)=1.13 v(vcas)=0.83 v(vg1)=0.5
.nodeset v(g_p)=0.5 v(g_n)=0.5 v(in_p)=0.5 v(in_n)=0.5 v(vsink)=0.56
.ends caudal_notch
