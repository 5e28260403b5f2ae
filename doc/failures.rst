Design failures
========

Each entry is a failure met while the design was built, with its cause and the fix. Its Revision line gives the short revision of the design that showed the failure where the history holds that design, and otherwise the commit the entry came with. Its Run line gives the bench that showed the failure, as far as the history records it. Figures in an entry are of that revision unless they name a later run. A figure of the present design names its run, which is mostly the sign-off run of 1fca0bc or a0a7375. The README's results come from the sign-off run of ``.ci/run`` on ec5ec1b.

Notch too high and high band cut by its skirt
---------------------------------------------

The first hand-sized schematic put the notch minimum at 1.35 GHz, left S21 at 7 dB at 1.57 GHz and S11 at -6.8 dB at both band edges. The tank sizes ignored the device capacitance at the cascode node, and the output trap's skirt added to the tank's. The passive values and L_D were then set by a Nelder-Mead search over ngspice runs of the whole circuit, first at typical and later at all four corners, starting from the hand sizes. That first search was run outside the repository. Since d52c9cf the inductors are set by ``caudal_notch/tune.py`` (``make tune``), whose last run is recorded in ``doc/runs.rst``.

:Revision: 54e175d, the commit the entry came with, which already holds the searched values. The hand-sized schematic was never committed.
:Run: sparams on the schematic at typical.

Common-mode Rollett K below zero
--------------------------------

With 1 nH bond wires on both vdd and vss, k_cm_min read -0.86 at typical, with K below 1 near 0.9 GHz and from 2.8 to 4.3 GHz. The bond wires resonate with the 20 pF of decoupling near 1.1 GHz, and the common mode had only L_pkg for degeneration. A damped decoupling branch (34 pF of cap_cmim in series with 3 ohm of rsil) and a 2 nH common-mode inductor L_cm between cs and L_pkg were added. cs is a virtual ground for the signal, so L_cm does not load the differential path. The sign-off run of 54e175d then read k_cm_min of 2.78 with the notch on and 2.40 with it off at typical (README of that revision). The damped branch was later cut with the rest of the MIM (entry on the smaller MIM), and the sign-off run of 1fca0bc reads at least 1.60, at fast_cold (README, results).

:Revision: 54e175d, the commit the entry came with, which already holds L_cm and the damped branch. The first cut without them was never committed.
:Run: sparams on the schematic at typical.

Bias still settling when the tones started
------------------------------------------

The first function bench raised en at 60 ns and measured idle power at 80 to 100 ns. It read 0.68 mW, because vg1 was still rising. vg1 came through a 9.4 kohm level-shift resistor into about 40 pF of gate network (C_in, C_fb, Cex and the M1 gates behind the 5 kohm feeds), which took about 2 µs to settle at slow_cold. In 54e175d the level-shift resistor was halved with twice its current, which kept the 80 mV shift, and the benches raised en at 1 µs, measured idle power from 1.4 to 1.5 µs and started the tones at 1.5 µs, with the op transient run to 2 µs. Since 9163cb6 the level-shift resistor xrls joins the iref node to vg1 (2.4 kohm for a 120 mV shift, ``cells/lna_bias.spice``). The benches now raise en at 0.5 µs and start the tones at 0.8 µs, and the op transient runs to 1 µs (README, bench table), with idle power read from 0.7 to 0.8 µs (``signoff/caudal_notch.toml``). The power-up time has its own entry (bias short of its current at 0.5 us).

:Revision: 54e175d, the commit the entry came with, which already holds the fix. The first function bench was never committed.
:Run: function on the schematic. The history does not record the corner of the 0.68 mW reading.

Noise figure of 6.6 dB at 2.5 GHz
---------------------------------

The first tuned schematic met gain and match but read nf_high_db of 6.6 dB at typical. Of the output noise at 2.5 GHz, about half came from the cascode M2. Above the upper pass peak of the tank, the cascode node is held low by C_x, so M2's drain noise reaches the output. C_x was cut from 5.4 pF to about 2.6 pF of cap_cmim, the tank inductors were raised to keep f_stop, and M2 was widened from 200 to 500 µm a side so that gm2 rises at the same current.

:Revision: 54e175d, the commit the entry came with, which already holds the smaller C_x and the wider M2. The first tuned schematic was never committed.
:Run: noise on the schematic at typical. The history does not name the run that split the output noise by device.

Cascode bias PMOS short of saturation at slow_hot
-------------------------------------------------

After M2 was widened, the op bench read headroom_mv of 36.7 mV at slow_hot, on xmpc, the PMOS that feeds vcas (an output of the bias mirror since 9163cb6). vcas sat within 150 mV of a 1.08 V supply, which left xmpc 37 mV above saturation. The wider M2 needs less gate voltage, so vcas was lowered by about 45 mV with a smaller resistor under its diode. At 54e175d headroom_mv was then at least 64 mV at every corner. The sign-off run of 1fca0bc reads a saturation margin of at least 55.0 mV, at slow_hot (README, results).

:Revision: 54e175d, the commit the entry came with, which already holds the lower vcas. The failing version was never committed.
:Run: op on the schematic at slow_hot.

M1 current low at slow_cold
---------------------------

Once lower vcas had cleared the headroom, the op bench read id_m1_ma of 5.30 mA at slow_cold, 11.7 % under the 6 mA design value. At typical it read 5.93 mA. The PMOS mirror that fed the M1 replica delivered less than its ratio at slow_cold, because its output ran at a much lower source-drain voltage than its diode. The replica's feed device xmp1 was widened from 28 to 29 fingers, which centred M1 over the corners, and id_m1_ma then lay from 5.52 to 6.37 mA. xmp1 and the whole PMOS feed were removed in 9163cb6, when iref was fed straight into the replica (entry on the crossings). The sign-off run of 1fca0bc reads 5.96 to 6.07 mA (README, results).

:Revision: 7ad1e0d, the commit the entry came with, whose bias is that of 54e175d with xmp1 at 29 fingers. The 28-finger version was never committed.
:Run: op on the schematic at slow_cold and typical.

Notch pushed up by the smaller MIM
----------------------------------

To halve the MIM area, C_b fell from 30 to 10 pF, C_fb from 9.6 to 3.75 pF and the decoupling from 53 to 29 pF. With the old inductors the sparams bench then read, on the schematic, notch depth of 0.8 dB and S21 of 7.6 dB over 1.57 to 2.5 GHz at fast_cold. A smaller C_b in series with each tank half raises f_stop by several percent. The lumped inductors were set again by ``make tune`` over the four corners in d52c9cf, which also widened the notch by moving the tank and the trap apart.

:Revision: 9163cb6, the commit before the fix, which cut the MIM and kept the first cut's inductors. The entry came with 67b92f0.
:Run: sparams on the schematic at fast_cold.

M1 current off by 14 to 22 % at the crossings
---------------------------------------------

The first-cut replica drew its current through an NMOS mirror of iref and a PMOS mirror. In the op bench on the schematic, at ss, 1.08 V, -20 C with bcs passives M1 took 5.16 mA, and at ff, 1.32 V, 85 C with wcs 7.34 mA. The PMOS output ran at a much lower source-drain voltage than its diode at 1.08 V and a much higher one at 1.32 V, and the NMOS mirror lost current at low supply too. iref now flows straight into the replica stack and a copy of it, which sinks the level-shift current, so no mirror stands between iref and M1. With the bias of 9163cb6, ``make crossings`` on the schematics of d52c9cf read M1 at 5.72 to 6.10 mA (``doc/runs.rst``, crossings, first table). After the bias repair of 1fca0bc the op bench on its schematics reads 5.72 to 6.48 mA over the crossings (``doc/runs.rst``, crossings, second table).

:Revision: 7ad1e0d, the commit before the fix in 9163cb6. The entry came with 67b92f0.
:Run: op on the schematic at the two crossings above.

Bias held at zero by its own cascode
------------------------------------

The first version of the new bias fed the PMOS mirror for vcas and vsink from a cascoded copy of the replica. A cascode gated by vcas cannot conduct before vcas exists, so the op bench on the schematic found the bias at rest with M1 near 0 mA and the iref node at 7 V. In 9163cb6 the copy that fed the mirror (xmn) had no cascode, so it conducted as soon as vg1 rose. 1fca0bc cascoded it again (xm2n) and added a current comparator to start it (entries on the level-shift copy and the start-up comparator).

:Revision: 9163cb6, the commit that holds the fix. The cascoded first version was never committed, and the entry came with 67b92f0.
:Run: op on the schematic. The history does not record the corner.

iref node driven to 7 V at power-up
-----------------------------------

iref no longer entered a diode, so while the supply ramped the bench's ideal 100 uA source charged the iref node, vg1 and, through the gate feeds, both M1 gates to several volts. The gate network then took over 0.5 us to discharge through the 4.7 kohm feeds. The board's reference was made to need 0.9 V of supply to deliver its full current, as a reference on the same supply would, and it still does (``benches/board.spice``). A start-up inverter pulled vcas and vg1 up while vcas was low, and the vcas leg was raised from 17 to 70 uA with shorter PMOS mirror devices. vcas then reached 0.82 V within 0.3 us on the extracted core of 5cfc59f (entry on the bias short of its current at 0.5 us). In 1fca0bc the inverter was replaced by the current comparator and the feeds were cut to 2.4 kohm (entries below).

:Revision: 9163cb6, the commit that holds the fix. The failing version was never committed, and the entry came with 67b92f0.
:Run: op on the schematic at slow_cold.

Layout traps met while drawing the blocks
-----------------------------------------

Three traps cost runs while the core was drawn, each found by the kit's KLayout deck or by LVS. The kit's generator leaves the Metal1 gate pads of a multi-finger device 0.08 um apart, which failed M1.b over a hundred times on S3 and M3 until the pads were joined by a Metal1 bar as well as the Metal2 one. TopMetal1 near a MIM array must keep 1.64 um from the generator's column straps, which stand 0.3 um beyond the plate, or TM1.b fails. Magic refused to place a generated cell on an exact copy of itself and left the n-side capacitors of the input block out without an error, which LVS caught. Each capacitor is now generated at its own place and then moved.

:Revision: 67b92f0, whose block scripts hold the fixes. The failing drafts were never committed, and the entry came with 07688ba.
:Run: DRC in the kit's KLayout deck and LVS of the drawn core. The history does not name the command.

Sign-off sweep of over three hours on the extracted core
--------------------------------------------------------

The first sparams run on the extracted core was stopped after ten minutes. With 855 MOS fingers, 440 of them on the RF model, one frequency point took about 2.4 s with ngspice's default sparse solver, so the 4951-point sweep would have run for over three hours. Since 67b92f0 every bench but the two noise benches sets ``.option klu``, which solved the same sweep in 71 s at typical (``doc/runs.rst``, run times). KLU breaks .noise, so the noise bench keeps the default solver and sweeps 112 points, 18 in the low band and 94 in the high band, in place of 839.

:Revision: 67b92f0, which drew the core and holds the fix. The run without klu was never committed (the benches of d52c9cf still use the default solver and the 839-point noise sweep), and the entry came with 07688ba.
:Run: sparams on the extracted core. The history does not record the corner.

Notch at 1.17 GHz on the extracted core
---------------------------------------

With the inductors from the schematic search, the extracted core's notch minimum sat at 1.17 GHz at both slow corners and its depth at 1.25 GHz was 6.6 dB at slow_hot. The drawn cascode, tank and gate nets carry capacitance that the estimated wire loads left out, much of it the finger metal inside M1 and M2 (about 100 fF between s and x and 84 fF between x and d on each side, from the input block's extraction). L1, L2 and L3 were searched again on the extracted core in 07688ba. The sign-off run of 1fca0bc reads a depth of at least 8.14 dB, at slow_hot (README, results).

:Revision: 19ebc1c, the commit before the fix in 07688ba, with the core as drawn in 67b92f0 and the inductors of d52c9cf. The entry came with 07688ba.
:Run: sparams on the extracted core at slow_cold and slow_hot, as recorded before the second search in ``doc/runs.rst`` (inductor search).

Bias short of its current at 0.5 us
-----------------------------------

The op bench on the extracted core at slow_cold read M1 at 5.22 mA 0.5 us after the supply ramp and 5.57 mA at 0.6 us, against 5.89 mA at 1 us. The gate of M1 followed vg1 through the 4.7 kohm feed with a time constant of about 140 ns, and vg1 and vcas were still a few mV short at 0.5 us. The start-up pull-up and the 70 uA vcas leg had been added for vcas, which then reached 0.82 V within 0.3 us. On the schematic, the earlier 17 uA leg without the pull-up had brought M1 closer to its current at 0.4 us (5.40 against 4.53 mA), so those changes did not help M1 itself. In 1fca0bc the gate feeds were halved to 2.4 kohm in the schematic and in the drawn input block, and the start-up now holds its pull-ups on until the bias mirror carries current (next entries). In the sign-off run of 1fca0bc M1 stays within 2 % of its final current from 473 ns at slow_cold (op ``startup_ns``, row ``bias_startup``, README results).

:Revision: 5cfc59f, the commit the entry came with. Its design is that of 07688ba, unchanged up to 6e8b50d, the commit before the fix.
:Run: op on the extracted core at slow_cold (``doc/runs.rst``, run times). The history does not name the revision of the schematic run at 0.4 us.

Level-shift copy out of saturation at fast and hot
--------------------------------------------------

The cascoded copy of the replica that sank the level-shift current had its drain at vg1, which is lowest at ff and 85 C, while its cascode gate vcas is not. At ff, 1.32 V, 85 C with wcs passives the copy's cascode xm2s sat 23.9 mV into triode, and 31.7 mV above it at 1.08 V. The copy is now a single diode-connected device (xm1s), 3.9 um wide to offset its higher drain voltage, so it stays saturated by its own gate voltage, and xm2s was removed. At ss, 1.08 V, -20 C with bcs passives M1 and its copies were 36 to 41 mV above saturation, because the vcas leg's current followed the PMOS mirror's drain voltage and its resistor was at its low end. The mirror's feed is now a cascoded copy of the replica stack (xm2n over xmn), and the PMOS mirror devices are wider for a lower saturation voltage (xmp4 and xmpc twice, xmp0 1.5 times). In the op bench on the schematics of 1fca0bc every crossing keeps at least 50.9 mV (``doc/runs.rst``, crossings, second table).

:Revision: d52c9cf, whose schematics ``make crossings`` ran on (``doc/runs.rst``, crossings, first table). The bias was unchanged up to 6e8b50d, the commit before the fix in 1fca0bc, which the entry came with.
:Run: ``make crossings`` (op) on the schematics, at the two ff crossings and at ss, 1.08 V, -20 C with bcs passives.

Start-up comparator that never let go
-------------------------------------

The cascoded mirror feed cannot conduct before vcas exists, which is why it had been uncascoded (the entry on the bias held at zero). The first start-up for the cascoded feed compared a copy of the mirror current with a long NMOS gated by vg1 and held its pull-ups on while the mirror lost. Its pull-up on vg1 raised the NMOS's current faster than the mirror's, so the comparator held the pull-ups on for good and the op bench found vg1 at 0.9 V and vcas near the supply at every corner. With the vg1 pull-up removed the bias started, but its comparator output floated up with the supply ramp and left the pull-ups half on. The comparator's NMOS (xmnk) is now 0.5 by 4 um, so the mirror wins once it carries about half of its current, and a 0.15 pF MIM (xcok) holds the comparator output low while the supply ramps, so both pull-ups start fully on.

:Revision: 1fca0bc, the commit the entry came with, which holds the fix. The first comparator was never committed.
:Run: op at every corner. The history does not say whether lna_core was its schematic or its extraction.

Model bench stopped at fast_cold by its own MIM check
-----------------------------------------------------

The model's mismatch step checks that each measured capacitor holds at least the MIM that its drawn size gives. It computed that MIM at the kit's typical density, so at fast_cold, whose bcs capacitors are 10 % thinner, the measured C1 of 9.78 pF fell below the 10.79 pF it expected and the bench stopped, which voided that corner's S21 comparison too. The check now allows for the kit's 10 % capacitor corners.

:Revision: a0a7375, the commit the entry came with, which holds the fix. The first check was never committed.
:Run: ``signoff sim ... model --corner fast_cold`` on the extracted core.

Mismatch target that read no spread
-----------------------------------

The first run of the six targets on a fresh clone stopped at ``make mc SEED=3`` after 8 min 33 s with "no run printed its figures", although signoff sim had run all 200 samples. The target expected one line of figures for each sample, but signoff sim prints one line for the whole run, with the least and greatest sample and the sigma of each figure. The target now reads that line and prints the sigma, 3 sigma and range with the figure's unit. ``tests/test_targets.py`` holds the line that signoff sim printed in that run.

:Revision: 8354b95.
:Run: ``make mc SEED=3`` on a fresh clone, extracted core at typical.

Datasheet that refused the mismatch decks
-----------------------------------------

In the same run ``make datasheet`` stopped after its sign-off run had ended SIGNOFF PASS, because the run reader checks each deck's model sections against its corner and found mos_tt_mismatch where typical asks for tt. signoff runs a mismatch sample on the kit's mismatch sections of the corner (mos, res, cap and hbt). The reader now expects those sections in a sample's deck and still refuses a sample that was run without them.

:Revision: 8354b95.
:Run: ``make datasheet`` on a fresh clone, on its own sign-off run of ``signoff/caudal_notch.toml``.

Bias returned to cs that settled too late
-----------------------------------------

A first trial of the bias that ignores the inductors' DC resistance returned the sources of the replica, the level-shift copy and the mirror copy in lna_bias to cs, in place of their 300 ohm rppd to vss, with the DC resistance of each spiral as a parameter (0.5 or 0.9 ohm per nH) and the bond wires of the benches as wires (1 nH and 0.1 ohm). On the extracted core M1 then moved only from 6.09 to 5.90 mA at typical and from 5.95 to 5.77 mA at slow_cold between the two ends, against 5.98 and 5.06 mA with the old bias. But M1 reached 2 % of its final current only after 520 ns at slow_cold and 501 ns at slow_hot, against the project's 500 ns, and 589 ns at slow_cold at 0.9 ohm per nH. cs rises with M1's own current, by about 20 mV at full current, so the level that vg1 must reach now moves while M1 starts, and the slow mode of the replica loop has further to go. The same run showed that the drop of L_D's DC resistance at 0.9 ohm per nH (134 mV with 24.9 nH) lowers the follower's output enough to leave M4 27.9 mV above saturation at slow_hot. A later release of the start-up comparator (xmnk 0.7 um wide) gave 498 and 500 ns, with no margin, and at 1.0 um the comparator held its pull-ups on at slow_cold and fast_cold (M1 at 7.67 mA). Two more variants were run at the same corners. The 0.6 pF across the level-shift resistor (xcff) at 1.2 pF or at 0.07 pF left the power-up time within 1 ns of the trial's. With the level-shift copy back on its own 300 ohm to vss and the replica and mirror copy at cs, power-up took 489 ns at slow_cold, but M1 fell to 5.33 mA at slow_cold at 0.9 ohm per nH, so the tracking needs every copy at cs. The trial was not landed, and the bias loop is to be made faster, or the copies given the DC level of cs without its start-up transient, before it is.

:Revision: 8af6225 with the trial's changes to ``cells/lna_bias.spice``, ``cells/caudal_notch.spice``, ``cells/inductor.spice``, ``benches/board.spice`` and ``benches/op.sp``, never committed.
:Run: ``signoff sim signoff/caudal_notch.toml op`` at the four corners, extracted core, with rdc at 0.5 and 0.9 ohm per nH.

Layout traps met while redrawing the core for the doubled input pair
--------------------------------------------------------------------

Two failures cost a DRC and LVS run when M1 went to 1200 µm a side and S2 was added. The kit's KLayout deck asks 0.6 µm (M3.f) beside a Metal3 line wider than 5 µm with a parallel run of more than 10 µm, not the usual 0.21 µm. An M1 source drop that had been drawn on the wrong side of its column came 0.4 µm from the r_g feed and failed it. The drop now keeps its 0.7 µm from the gate riser and 2.8 µm on its inner side, as before. The wider input block also ended the vss bar 48 µm short of the damping resistor's Metal4 return, which until then had met the bar only at its edge. LVS then reported the rsil as reaching vss only through its own substrate tap. The return now runs up to the input's vss strap.

:Revision: b300d96, which holds both fixes. The failing drafts were never committed.
:Run: ``signoff run signoff/lna_core.toml --only drc,lvs`` on the drawn core.

Spiral shunt branch that missed the EM data
-------------------------------------------

The first fit of the spiral pi model put a capacitance in series with a resistance from each terminal to the substrate node. The Palace run of the one-turn coil (w 16 um, d 200 um) gave a terminal capacitance, from Y11 + Y12, that falls from 52 fF at 0.05 GHz to 28 fF at 6 GHz, which that branch cannot follow, and the fit left an rms error of 21 % on the shunt admittance. The branch is now the oxide capacitance csh in series with the substrate's resistance rsh and capacitance csub in parallel, and the same run fits within 0.5 %.

:Revision: the commit that adds ``caudal_notch/spiral_fit.py``, which already holds the fix. The first branch was never committed.
:Run: ``python3 -m caudal_notch.spiral_fit`` on the Palace run of ``w16_s2.1_d200_n1``.

Common mode unstable on a low-loss ground bond
----------------------------------------------

With M1 at 1200 µm and the input pair's sources taken off chip on a ground bond of their own (3 nH, 0.15 ohm), the common-mode Rollett K of the extracted core fell to 0.48 to 0.70 near 1.5 to 1.7 GHz at typical, slow_cold and fast_cold, with the notch on and off. The specification's lumped package ground with a Q of 8 (as a resistor across the bond, so that it carries no DC) gave 0.59 to 0.79. The spiral L_cm and the lumped package ground that it replaced had given the common mode about 1.5 ohm of series loss, and the doubled M1 has more common-mode gain. A resistor from cs to the IP's own vss, which reaches the board through its own bond, damps that mode and carries almost none of the 12 mA, because the ground bond is 0.15 ohm. With an ideal resistor the least common-mode K was 0.92 at 10 ohm and 1.19 to 1.20 at 20 and at 40 ohm, where it is set by the top of the sweep at 10 GHz. The core now holds a 30 ohm rsil (xrcm) from a new port cs to vss.

:Revision: the redrawn core with S2 and the doubled M1, before xrcm, with the EM-fitted spirals not yet in place (an interim pi model) and L1 3.9 nH, L2 3.1 nH.
:Run: ``signoff sim`` of the sparams bench at typical, slow_cold, slow_hot and fast_cold on the extracted core, with and without an ideal resistor from cs to vss.

M1 above its current with the doubled replica
---------------------------------------------

Doubling the replica and the copies of M1 in lna_bias along with M1 (two fingers of 5 µm each at 50 µA) ran M1 at 7.23 mA at typical with the replica's 300 ohm source resistor, and 6.93 mA with it cut to 180 ohm, the value that scales M1's new source resistance. The replica's source resistor moves M1 by only about 0.3 mA per 100 ohm, so it cannot bring M1 down to 6 mA alone. The replica, the level-shift copy and the mirror copy now have three fingers (15 µm, and 11.7 µm for the level-shift copy) with about 365 ohm each (rppd, 2 by 2.8 µm), which puts M1 at 6.0 to 6.3 mA at typical over the sheet resistance, and the sink mirror (xmp4) is 530 µm in place of 560 µm, which takes the follower from 3.77 to about 3.6 mA and keeps the supply power near 24 mW.

:Revision: the redrawn core with the interim and then the EM-fitted pi model, before the replica was widened.
:Run: ``signoff sim`` of the op bench at the four corners on the extracted core, with rsheet_scale at 0.682 and 1.318.

Model's stop frequency above its row with S2 in the tank
--------------------------------------------------------

After S2 was added, the model's stop frequency of the tank as built came out at 1.381 GHz at typical, above the model_f_stop row's 1.375 GHz, while the transistors' S21 minimum lay near 1.27 GHz. The built tank of the model held L1, L2, C1, C_b and Ron but not the capacitance from a to ground, which the model bench measured at 1.05 pF a side with S2 drawn across the tank. The model's built tank now takes the measured capacitance from a to ground as well.

:Revision: the redrawn core with the EM-fitted spirals, L1 3.9 nH and L2 3.1 nH.
:Run: ``signoff sim`` of the model bench at typical on the extracted core.

Differential K below 1 with the spirals' losses halved
------------------------------------------------------

With every loss of the spirals at half its fitted value (bench parameter indq=1), the differential Rollett K of the redrawn core with the notch off was 0.907 at 0.50 GHz at fast_cold, 1.009 at typical and 1.030 at slow_cold, against 1.31 at fast_cold with the fitted losses and 1.148 with three quarters of them. With the notch on it stays at 1.29 or more. |S11| reaches -0.15 dB near the dip, so the input reflects almost fully and the spirals' own losses are the main damping there. The fitted losses come from EM runs whose Q agrees with the laws within 10 %, and TopMetal2's spread takes the DC resistance down to 0.68 of its fitted value, so halving every loss lies outside what the metal can give. The row stability_high_q keeps the halved losses.

The cause is the notch-off state. S2 left each cascode node x with only L2 to a differential ground, and that inductive load at M1's drain gives the gate a negative conductance through M1's Cgd, largest near 0.5 GHz. With the notch on, the tank's lower series resonance lies near the same frequency and loads x with the switch's resistance. A resistor in series with S2 damps the mode. On the extracted netlist with an ideal resistor beside the S2 fingers, K at fast_cold rose to 1.11, 1.16 and 1.20 for 4, 5 and 6 ohm, while S21 over 824 to 960 MHz with the notch off fell from 9.48 to 9.23, 9.18 and 9.14 dB at slow_hot. Narrowing S2 to 250 µm instead gave K 1.02 for the same loss of gain, because the switch's resistance is lowest at fast_cold, where K is least. An rsil of 2.5 ohm (20 by 5.86 µm) now sits on each side of S2, and the drawn core reads K of 1.10 at fast_cold, 1.24 at typical and 1.23 at slow_cold with the halved losses, and S21 of 9.13 dB over 824 to 960 MHz at slow_hot with the notch off.



:Revision: the redrawn core with the EM-fitted spirals and the tuned values of ``cells/caudal_notch.spice``, then a294a2b with the resistors beside S2.
:Run: ``signoff run signoff/caudal_notch.toml`` on the first revision, sparams at indq=1; the trials by ngspice on its extracted netlist at fast_cold (indq=1, notch off) and slow_hot (notch off) with a resistor added beside S2 or S2's fingers cut; ``signoff sim`` of sparams on a294a2b at fast_cold, typical and slow_cold (indq=1, notch off) and at slow_hot and typical (notch off).

M2 replica near triode at fast and hot with the wide replica
------------------------------------------------------------

At the crossing ff, 1.32 V, 85 C with wcs passives, the M2 replica xm2r in lna_bias sits 11.5 mV above saturation, against the headroom row's 50 mV. The replica of M1 now runs at a third of its former current density (three fingers at 50 µA), so vg1 is lower, and the iref node, which the 2.4 kohm level-shift resistor xrls holds above vg1, came down with it, while xm2r's source follows vcas. With xrls at 3.2 kohm the margin was 49.2 mV, and at 3.7 kohm 74.4 mV, with at least 73.6 mV at every crossing. With 3.7 kohm, though, the noise bench at slow_hot with the spirals at their fitted resistance ran past signoff's 30-minute limit for one run in two CI runs on clean clones (more than 20 and 30 minutes), where it had taken under 8 minutes with 2.4 kohm; the operating point there ends in dynamic gmin stepping. xrls went back to 2.4 kohm for one revision.

The slow operating point came from the default solver's first direct Newton attempt, which the noise bench needs because klu cannot run .noise. On the extracted netlist of that bench at slow_hot with xrls at 3.7 kohm, the operating point alone had not converged after 7 min 20 s, while with ``.option noopiter``, which starts from gmin stepping, it took 25 s. Both noise benches now set noopiter, and xrls is 3.7 kohm again. The noise run at slow_hot then took 2 min 23 s for both sheet-resistance ends on two cores, with NF within 0.01 dB of the run with 2.4 kohm, and the op bench at the crossings gave at least 73.6 mV of headroom (74.4 mV at ff, 1.32 V, 85 C with wcs passives). M1 at that crossing is 6.69 mA, still above the m1_current row's 6.6 mA, and stands in ``signoff/pending``.


:Revision: 1a05b01 and 0b8c209 hold xrls at 3.7 kohm, debdfe7 to f5e42db hold 2.4 kohm, and the revision after f5e42db returns to 3.7 kohm with noopiter in the noise benches.
:Run: ``make crossings`` (op) on the extracted core and ``signoff sim`` of op at the crossings with xrls at 3.2 and 3.7 kohm; ``.ci/run`` on clean clones of 1a05b01 (stopped after 20 minutes) and 0b8c209 (the noise run at slow_hot timed out); ngspice on a copy of the noise run at slow_hot with the operating point alone, with and without noopiter; ``signoff sim`` of noise at slow_hot (both sheet-resistance ends), of op at the four corners and of op at the crossings, with noopiter and 3.7 kohm.

Operating point by gmin stepping in every bench
-----------------------------------------------

Every operating point on the extracted core began with a singular matrix and ended in ngspice's dynamic gmin stepping. The singular node was the internal source node of an M2 finger, on the cascode node x, not a noise node of the RF model as ``doc/runs.rst`` had said. From ngspice's starting point of all nodes at 0 V, M1 and M2 are off, and x has no other path to ground: L2 leads to S2, which joins the two halves and nothing else. The stepping took 1,332 iterations and 14 s at typical with sparams, 2,434 iterations and 32 s at slow_hot with the notch off, and 7,366 iterations and 86 s for one mc sample. It was paid once in every sparams, mc, noise, switch and enable run.

Fix: a ``.nodeset`` in the top cell ``cells/caudal_notch.spice`` for x, d, vcas, vg1, the gates and vsink, at round values near typical. ngspice solves once with these nodes held, then releases them. The same operating points then took 17 to 36 iterations (0.4 s at typical). The node voltages and the supply current agreed with the gmin-stepped ones to within 11 uV (the output node o_p at typical; 0.4 uV elsewhere) and 1.6e-6 relative at typical, slow_hot, slow_cold and fast_cold, for an mc sample and for the noise bench with the default solver, and the benches that ramp the supply from 0 V still start from 0 V. The noise benches no longer need noopiter. sparams at typical and slow_hot, both notch states, gave the figures of the CI run of 6ca692d to four or five digits.

:Revision: the revision after 6ca692d.
:Run: ngspice with the operating point alone, with and without the nodeset, on copies of the CI run folders of 6ca692d (sparams at slow_hot with the notch off, at fast_cold and at slow_cold biased; mc sample 43; noise at the four corners; enable at fast_cold; switch at slow_hot; function, op and loop, which start from 0 V); ``signoff sim`` of sparams at typical and slow_hot, notch 0 and 1, and of noise at slow_hot.

Notch lost to the metal4 lanes under the RF buses
--------------------------------------------------

The first layout with the RF tracks on the top metals kept a Metal4 lane under every TopMetal2 bus of the input block, with rows 10 to 11 µm tall. Each column's plate crosses the row of the other half, so the plates and lanes coupled the halves: the extraction read 108 fF between d_p and d_n and 223 fF between x_p and x_n, against 53 and 86 fF before. The notch row of ``signoff/lna_core.toml`` read 4.34 dB at slow_cold against its 5 dB, and S21 over 1.57 to 2.5 GHz fell to 7.55 dB at typical. Metal4 now stays under each column's stack, every plate ends at its own row, and the g rows lie below the s rows, so that no source plate passes under a gate pad. The same run then read 20 and 32 fF between the halves and a notch of 8.41 dB at slow_cold.

:Revision: the commit the entry came with. The draft was never committed.
:Run: ``signoff run signoff/lna_core.toml`` and ``signoff extract signoff/lna_core.toml`` on the drawn core.

Layout traps met while drawing the RF tracks
--------------------------------------------

The kit's KLayout deck reported three rules that the earlier core never met. A TopMetal1 edge may not lie within 0.6 µm of a MIM edge that it does not cover (MIM.e), which the rfin strap's edge did 0.2 µm from a unit of C_in; both of its edges now lie over units. No metal may be wider than 30 µm in both directions without slits (Slt.c), which the 33 µm tall x plates on Metal3 and the 33 µm TopMetal1 exit of b were; the plates are now 29.9 µm wide and the exit 29 µm tall. M3.f asks 0.6 µm beside the taller x plates, which the vcas feed missed by 0.1 µm until the plates narrowed.

:Revision: the commit the entry came with. The drafts were never committed.
:Run: ``signoff run signoff/lna_core.toml`` on the drawn core.

Gain lost to the wire loads of the RF tracks
--------------------------------------------

The core's RF tracks were redrawn on TopMetal1 and TopMetal2 (``doc/runs.rst``, RF tracks). A trial then put their resistance at the core's pins, and the wiring from each pin to its spiral, as wire loads in a copy of the top cell. The wiring came from the first floorplan of ``caudal_notch/floorplan.py`` (TopMetal2, 20 um wide for Lg and Ls and 10 um for the other coils, coil outlines estimated from the earlier EM runs), with 0.08 to 0.95 ohm and 7 to 54 fF a wire. On the extracted core at slow_hot, S21 over 824 to 960 MHz and 1.57 to 2.5 GHz fell from 10.16 and 10.29 dB to 9.02 and 8.50 dB with the notch on, and from 9.03 and 9.99 dB to 8.40 and 8.24 dB with it off. Notch depth fell from 8.85 to 6.72 dB, S11 over 1.57 to 2.5 GHz rose to -7.68 dB and NF rose from 3.69 and 3.96 dB to 4.20 and 4.40 dB. The tank's wires alone (L1, L2, L3 and the x, a and b tracks) took 0.4 to 0.5 dB of S21 with the notch on and notch depth to 7.15 dB.

The design carried less than 0.2 dB of margin on its least rows, so the loads were not put into the top cell at first.

:Revision: the core of d9e4f6e, in a copy of the top cell.
:Run: ``signoff sim`` of sparams at slow_hot (notch on and off) with every wire load and with the tank's alone, and of noise at slow_hot with every wire load.

Three more attempts followed, each on the extracted core with the design's own coils and the loads generated by ``make floorplan`` in ``cells/wire_loads.spice``, and each run with ``signoff sim`` of sparams. Without loads, S21 at slow_hot was 9.14 and 9.38 dB with the notch off and 10.40 and 9.67 dB with it on.

#. The first floorplan's loads, unchanged. At slow_hot S21 fell to 8.47 and 7.94 dB with the notch off and 9.14 and 8.20 dB with it on. Taking out one group of loads at a time showed where the loss lay: the source path (s track and the 433 and 299 µm wires to Ls, 0.63 ohm in all) took 0.66 dB in the low band, the drain path 0.74 dB in the upper band and 0.8 dB of notch depth (the 569 µm wire to L_D with its 54 fF pulls the drain's resonance down), and the tank 1.2 dB of notch depth.
#. A floorplan whose side column holds Lg, Ls, L_D and L3 bottom-up, with Ls level with its pins and L_D above it, the source wires 40 µm wide (129 µm long) and the tank and trap wires 20 µm. At slow_hot S21 was 8.60 and 8.35 dB with the notch off and 9.26 and 8.60 dB with it on. The source path now took 0.3 dB and the drain path 0.35 dB of the upper band. R_D of 280, 315 and 375 ohm (rppd lengths 5.0, 5.7 and 7.0 µm in place of 4.3 µm) then raised S21 at slow_hot with the notch off to 8.87, 9.06 and 9.33 dB in the low band and 8.57, 8.72 and 8.91 dB in the upper band. With 375 ohm, L_D 1.5 % lower and 15 µm wires to Lg every sparams row held at the four corners, but at 14.5 mohm per square the upper band fell to 8.71 dB and the notch to 4.67 dB at slow_hot.
#. The same with the input block's halves drawn as mirror images (``doc/runs.rst``, RF tracks), which took 22 to 59 fF from s, x and d, and with 40 µm wires to L1, L2 and L3. With R_D of 375 ohm and L_D at its drawn coil's 17.48 nH every sparams and noise row held at the four corners and at 14.5 mohm per square, the least S21 being 9.25 dB. The sign-off run of that circuit then missed the model_s21 row (the half circuit had no wire loads) and the two high-Q stability rows at fast_cold with the notch off (K of 0.900 at 1.94 GHz in the differential mode and 0.936 at 1.84 GHz in the common mode): 375 ohm peaks the upper band too far when the coils lose half their loss. R_D of 315, 340 and 325 ohm were then run at fast_cold with both coil losses halved and at slow_hot at both ends of the sheet resistance. 315 ohm kept K at 1.085 but left S21 with the notch off at 8.99 dB in the low band at slow_hot, and 340 ohm held S21 but took K to 0.991.

Fix: R_D is 325 ohm (rppd 6 µm long) and L_D 17.75 nH, 1.5 % above its drawn coil's fitted l, which keeps the coil's series inductance at 892 MHz within 1.74 % of the EM run. At fast_cold with the coil losses halved K is then 1.036 in the differential mode and 1.017 in the common mode, and at slow_hot S21 with the notch off is 9.19 and 9.94 dB, and 9.08 dB in the low band with the notch on at 14.5 mohm per square. The wire loads are in the top cell, and the model's half circuit carries the same wiring (``doc/runs.rst``, wire loads and floorplan).

:Revision: the attempts on copies of the core of edd83e0 (attempts 1 and 2) and 253055b (attempt 3, and its sign-off run of the working tree with R_D at 375 ohm, not committed); the fix came with ba052b8.
:Run: ``signoff sim`` of sparams at the four corners, notch on and off, at 14.5 mohm per square at slow_hot and fast_cold, and at fast_cold with coarse=1 and indq=1 and 2; noise at the four corners; ``signoff run signoff/caudal_notch.toml`` for attempt 3.


Output imbalance moved by tracks that are not mirror images
-----------------------------------------------------------

With the RF tracks redrawn on the top metals (d9e4f6e), the mean gain imbalance between the outputs at 2 GHz over the 50 mismatch samples moved from -0.037 to 0.209 dB and the mean phase imbalance from -0.21 to 1.01 deg, while 3 sigma stayed near 0.085 dB and 0.44 deg. The gain row's figure, the mean plus 3 sigma, is 0.2935 dB against its limit of 0.3 dB. The cause is that the two halves' tracks are not mirror images. The g track is 451.5 um on the p side and 419.1 um on the n side, M1's gate bus 480 and 600 um, the s track 484.7 and 512.4 um, and the extraction added different wiring capacitance to each side (g_p 338 fF and g_n 351 fF; x_p, d_n and b_p gained 70, 45 and 37 fF). The row is met, with 0.0065 dB to spare, and stands in ``signoff/pending`` until the tracks are drawn as mirror images.

:Revision: 94b03f9.
:Run: ``.ci/run`` on a clean clone of 94b03f9 against that of 4f90e9f (mc, 50 samples at typical).

Fix: the input block draws the p half's four columns of M1 and M2 and its Rf and R_D left of the centre line, and the n half's as their mirror image, with the n devices flipped so that their fingers mirror those of the p half. Both halves take the row of each net nearest their devices, and each bus ends 2.5 µm short of the centre line. Every track that ``make layout`` prints is now the same on both sides (g 319.4 µm, M1's gate bus 480.1 µm, s 352.6 µm, x 499.9 µm, d 352.6 µm), and the input loop is 0.670 ohm nominal and 0.935 ohm at the highest sheet resistance on each side. The extraction gives both sides of every RF net the same wiring capacitance to within 0.1 fF (g 297.6, s 343.3, x 538.6 and d 237.1 fF), and the coupling between the two halves of g, s, x and d fell from 17 to 32 fF to 1 fF or less. The halves no longer share a common centroid, so a gradient across the row is not cancelled. The mismatch samples hold no gradient and cannot show it. On 044fd94, which also carries the wire loads, the mean gain imbalance over 200 samples (``make mc SEED=3``) is 0.0018 dB and the mean phase imbalance 0.0001 degrees, and the sign-off run's 50 samples give -0.006 dB and -0.015 degrees.

:Revision: the commit the entry came with.
:Run: ``make layout`` and ``signoff run signoff/lna_core.toml`` against the same run of 333ed21; each capacitance is the sum of the net's wiring capacitors in the extracted netlist.

Input loop resistance against the input's capacitance
-----------------------------------------------------

The input loop of each side (the core's rfin, in, g, M1's gate bus and s tracks, and the wires to Lg and Ls) is 1.84 ohm at 14.5 mohm per square with the 15 µm wires to Lg, against the 1.2 ohm aim. The core's share is 0.935 ohm, and the 129 µm wires to Ls, at 40 µm, add 0.095 ohm, so the 408 and 429 µm wires to Lg must be about 72 µm wide to meet the aim. They were drawn 75 µm wide in a copy of the floorplan, at 60 and 63 mohm and 124 and 131 fF. NF at the four corners moved by less than 0.02 dB (3.998 and 4.139 dB at slow_hot against 3.986 and 4.142 dB), S11 over 1.57 to 2.5 GHz rose by 0.67 to 0.89 dB, and the common-mode K with every coil loss halved fell to 0.914 at fast_cold with the notch on, below the stability_cm_high_q row. The 15 µm wires were kept, and the loop stands in ``signoff/pending``. In the extraction M1's gate already carries only 0.41 ohm of the kit's gate resistance a side (``doc/runs.rst``, gate resistance in the noise figure), so the noise rows are less sensitive to the loop than the 0.08 dB per ohm that the plan assumed.

:Revision: a copy of 0e43af6 with 75 µm wires to Lg, not committed.
:Run: ``signoff sim`` of sparams at the four corners, notch on and off, at 14.5 mohm per square at slow_hot and fast_cold, and at fast_cold with coarse=1 and indq=1 and 2; noise at the four corners.

Coils placed over one another in the floorplan
----------------------------------------------

When the side column took L_D and L3 above Ls, it rose past the core's top corner, and L1, second in the top row, lay over L3 (L1 from -542.8 to -337.9 µm across and from 692 µm up, L3 from -656.9 to -397.6 µm across and from 714 µm up). ``caudal_notch/floorplan.py`` placed the column and the row each on its own and never compared them, so it printed wires and an area for an outline that cannot be drawn. The attempts under gain lost to the wire loads and the retune in ``doc/runs.rst`` ran with those wires (L1's at 347 and 335 µm). Fix: L1 sits above L2 in a second top row, and ``place()`` now fails when any two coils, either side's mirror or the core come closer than twice the keep-out. The IP grew from 1.778 to 2.097 mm². The crossings, the trial of the six targets and the sign-off runs were made on the corrected floorplan, where L1's wires are 393 and 405 µm.

:Revision: found on the working tree after ba052b8; the fix came with ad2198d.
:Run: the coil boxes printed from ``caudal_notch.floorplan.place`` on the drawn core.

Tune search read no nominal state
---------------------------------

``python3 -m caudal_notch.tune`` stopped at its first trial with "no value for s21_low at typical, nominal". signoff names every parameter that a run sets in the row's place, rsheet_scale=1.0 included, and the search took any place that named rsheet_scale as a run at one end of the sheet resistance, so no run was nominal. Fix: only a sheet resistance other than 1 marks an end run.

:Revision: the working tree of ba052b8; the fix came with ad2198d.
:Run: ``python3 -m caudal_notch.tune --vary l_1 l_2 l_3 l_d --within 2 --without-noise --without-ends --evaluations 14 --cores 8``.

Upper band below 9 dB at the hot bcs crossing
---------------------------------------------

At ss, 1.08 V, 85 C with bcs passives the least S21 over 1.57 to 2.5 GHz read 8.89 dB, at the 1.57 GHz edge, against the 9 dB of the specification, and ff, 1.08 V, 85 C with bcs passives read 9.11 dB. ``make crossings`` paired ss with bcs passives only at -20 C, where the band read 10.52 dB, so the case went unseen. At bcs the low-end rppd takes gain (R_D, Rf and the bias resistors, with M1 at 5.43 against 5.90 mA at wcs), and the thinner MIM raises the tank and the trap to 1.30 GHz. Above its resonance the trap is a capacitive reactance in series with the load, and the 9.1 pF DC blocks on both sides of it added their own, about 58 ohm in all at 1.57 GHz. Fix: C_out and C_dc are 12.2 pF (90 µm, three units of 30 µm a side), which gives 9.80 and 9.27 dB at that crossing and 10.29 and 9.50 dB at the ff one. S11 over 824 to 960 MHz there rose from -7.92 to -7.62 dB, the least notch depth fell from 7.14 to 6.90 dB (slow_cold), and S22 at fast_cold improved from -4.14 and -3.11 to -5.21 and -3.53 dB. The core grew to 699.2 by 656.4 µm and the IP to 2.167 mm².

:Revision: afc6a6f; the fix came with 98c6c50.
:Run: ``signoff sim signoff/crossings/caudal_notch_crossings.toml sparams --corner ss_hot_bcs,ff_hot_low_bcs`` with the notch on at 11 mohm per square, on the extracted core, and ``make crossings`` on 98c6c50.
