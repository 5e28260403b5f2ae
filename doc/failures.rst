Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix.

Notch too high and high band cut by its skirt
---------------------------------------------

The first hand-sized schematic put the notch minimum at 1.35 GHz, left S21 at 7 dB at 1.57 GHz and S11 at -6.8 dB at both band edges (sparams at typical). The tank sizes ignored the device capacitance at the cascode node, and the output trap's skirt added to the tank's. The passive values and L_D were then set by a Nelder-Mead search over ngspice runs of the whole circuit, first at typical and later at all four corners, starting from the hand sizes. That first search was run outside the repository. The inductors are now set by ``caudal_notch/tune.py`` (``make tune``), whose last run is recorded in ``doc/runs.rst``.

Common-mode Rollett K below zero
--------------------------------

With 1 nH bond wires on both vdd and vss, k_cm_min read -0.86 at typical, with K below 1 near 0.9 GHz and from 2.8 to 4.3 GHz. The bond wires resonate with the 20 pF of decoupling near 1.1 GHz, and the common mode had only L_pkg for degeneration. A damped decoupling branch (34 pF of cap_cmim in series with 3 ohm of rsil) and a 2 nH common-mode inductor L_cm between cs and L_pkg were added. cs is a virtual ground for the signal, so L_cm does not load the differential path. k_cm_min is now above 2.5 at every corner.

Bias still settling when the tones started
------------------------------------------

The first function bench raised en at 60 ns and measured idle power at 80 to 100 ns. It read 0.68 mW, because vg1 was still rising. vg1 came through a 9.4 kohm level-shift resistor into about 40 pF of gate network (C_in, C_fb, Cex and the M1 gates behind the 5 kohm feeds), which took about 2 µs to settle at slow_cold. The level-shift resistor was halved with twice its current, which keeps the 80 mV shift, and the benches now raise en at 1 µs, measure idle power from 1.4 to 1.5 µs and start the tones at 1.5 µs. The op bench runs its transient to 2 µs.

Noise figure of 6.6 dB at 2.5 GHz
---------------------------------

The first tuned schematic met gain and match but read nf_high_db of 6.6 dB at typical. Of the output noise at 2.5 GHz, about half came from the cascode M2. Above the upper pass peak of the tank, the cascode node is held low by C_x, so M2's drain noise reaches the output. C_x was cut from 5.4 pF to about 2.6 pF of cap_cmim, the tank inductors were raised to keep f_stop, and M2 was widened from 200 to 500 µm a side so that gm2 rises at the same current.

Cascode bias PMOS short of saturation at slow_hot
-------------------------------------------------

After M2 was widened, the op bench read headroom_mv of 36.7 mV at slow_hot, on xmpc, the PMOS that feeds vcas. vcas sat within 150 mV of a 1.08 V supply, which left xmpc 37 mV above saturation. The wider M2 needs less gate voltage, so vcas was lowered by about 45 mV with a smaller resistor under its diode. headroom_mv is now at least 64 mV at every corner.

M1 current low at slow_cold
---------------------------

Once lower vcas had cleared the headroom, the op bench read id_m1_ma of 5.30 mA at slow_cold, 11.7 % under the 6 mA design value. At typical it read 5.93 mA. The PMOS mirror that feeds the M1 replica delivers less than its ratio at slow_cold, because its output runs at a much lower source-drain voltage than its diode. The replica's feed device xmp1 was widened from 28 to 29 fingers, which centres M1 over the corners. id_m1_ma now lies from 5.52 to 6.37 mA.

Notch pushed up by the smaller MIM
----------------------------------

To halve the MIM area, C_b fell from 30 to 10 pF, C_fb from 9.6 to 3.75 pF and the decoupling from 53 to 29 pF. With the old inductors the sparams bench then read, on the schematic, notch depth of 0.8 dB and S21 of 7.6 dB over 1.57 to 2.5 GHz at fast_cold. A smaller C_b in series with each tank half raises f_stop by several percent. The lumped inductors were set again by ``make tune`` over the four corners, which also widened the notch by moving the tank and the trap apart.

M1 current off by 14 to 22 % at the crossings
---------------------------------------------

The first-cut replica drew its current through an NMOS mirror of iref and a PMOS mirror. In the op bench on the schematic, at ss, 1.08 V, -20 C with bcs passives M1 took 5.16 mA, and at ff, 1.32 V, 85 C with wcs 7.34 mA. The PMOS output ran at a much lower source-drain voltage than its diode at 1.08 V and a much higher one at 1.32 V, and the NMOS mirror lost current at low supply too. iref now flows straight into the replica stack and a copy of it, which sinks the level-shift current, so no mirror stands between iref and M1. M1 now takes 5.72 to 6.10 mA over the corners and crossings (op bench on the schematic, ``make crossings``).

Bias held at zero by its own cascode
------------------------------------

The first version of the new bias fed the PMOS mirror for vcas and vsink from a cascoded copy of the replica. A cascode gated by vcas cannot conduct before vcas exists, so the op bench on the schematic found the bias at rest with M1 near 0 mA and the iref node at 7 V. The copy that feeds the mirror has no cascode now, and it conducts as soon as vg1 rises.

iref node driven to 7 V at power-up
-----------------------------------

iref no longer enters a diode, so while the supply ramped the bench's ideal 100 uA source charged the iref node, vg1 and, through the gate feeds, both M1 gates to several volts. The gate network then took over 0.5 us to discharge through the 4.7 kohm feeds (op bench on the schematic at slow_cold). The board's reference now needs 0.9 V of supply to deliver its full current, as a reference on the same supply would, and a start-up inverter pulls vcas and vg1 up while vcas is low. The vcas leg was raised from 17 to 70 uA with shorter PMOS mirror devices, and vcas now reaches 0.82 V within 0.3 us on the extracted core.

Layout traps met while drawing the blocks
-----------------------------------------

Three traps cost runs while the core was drawn, each found by the kit's KLayout deck or by LVS. The kit's generator leaves the Metal1 gate pads of a multi-finger device 0.08 um apart, which failed M1.b over a hundred times on S3 and M3 until the pads were joined by a Metal1 bar as well as the Metal2 one. TopMetal1 near a MIM array must keep 1.64 um from the generator's column straps, which stand 0.3 um beyond the plate, or TM1.b fails. Magic refused to place a generated cell on an exact copy of itself and left the n-side capacitors of the input block out without an error, which LVS caught; each capacitor is now generated at its own place and then moved.

Sign-off sweep of over three hours on the extracted core
--------------------------------------------------------

The first sparams run on the extracted core was stopped after ten minutes. With 855 MOS fingers, 440 of them on the RF model, one frequency point took about 2.4 s with ngspice's default sparse solver, so the 4951-point sweep would have run for over three hours. The benches other than noise now set ``.option klu``, which solves the same sweep in about 70 s. KLU breaks .noise, so the noise bench keeps the default solver and sweeps 112 points, 18 in the low band and 94 in the high band, in place of 839.

Notch at 1.17 GHz on the extracted core
---------------------------------------

With the inductors from the schematic search, the extracted core's notch minimum sat at 1.17 GHz at both slow corners and its depth at 1.25 GHz was 6.6 dB at slow_hot. The drawn cascode, tank and gate nets carry capacitance that the estimated wire loads left out, much of it the finger metal inside M1 and M2 (about 100 fF between s and x and 84 fF between x and d on each side, from the input block's extraction). L1, L2 and L3 were searched again on the extracted core, and the least depth is now above 8 dB at every corner.

Bias short of its current at 0.5 us
-----------------------------------

The op bench on the extracted core at slow_cold read M1 at 5.22 mA 0.5 us after the supply ramp and 5.57 mA at 0.6 us, against 5.89 mA at 1 us. The gate of M1 followed vg1 through the 4.7 kohm feed with a time constant of about 140 ns, and vg1 and vcas were still a few mV short at 0.5 us. The start-up pull-up and the 70 uA vcas leg had been added for vcas, which then reached 0.82 V within 0.3 us; on the schematic, the earlier 17 uA leg without the pull-up had brought M1 closer to its current at 0.4 us (5.40 against 4.53 mA), so those changes did not help M1 itself. The gate feeds were halved to 2.4 kohm in the schematic and in the drawn input block, and the start-up now holds its pull-ups on until the bias mirror carries current (next entries). M1 now stays within 2 % of its final current from 0.49 us at the slowest corner (op ``startup_ns``, row ``bias_startup``).

Level-shift copy out of saturation at fast and hot
--------------------------------------------------

The cascoded copy of the replica that sinks the level-shift current had its drain at vg1, which is lowest at ff and 85 C, while its cascode gate vcas is not. At ff, 1.32 V, 85 C with wcs passives the copy's cascode xm2s sat 23.9 mV into triode, and 31.7 mV above it at 1.08 V (op on the schematics, ``make crossings``). The copy is now a single diode-connected device, 3.9 um wide to offset its higher drain voltage, so it stays saturated by its own gate voltage. At ss, 1.08 V, -20 C with bcs passives M1 and its copies were 36 to 41 mV above saturation, because the vcas leg's current followed the PMOS mirror's drain voltage and its resistor was at its low end. The mirror's feed is now a cascoded copy of the replica stack, and the PMOS mirror devices are twice as wide for a lower saturation voltage. Every crossing now keeps at least 50.9 mV.

Start-up comparator that never let go
-------------------------------------

The cascoded mirror feed cannot conduct before vcas exists, which is why it had been uncascoded (the entry on the bias held at zero). The first start-up for the cascoded feed compared a copy of the mirror current with a long NMOS gated by vg1 and held its pull-ups on while the mirror lost. Its pull-up on vg1 raised the NMOS's current faster than the mirror's, so the comparator held the pull-ups on for good and the op bench found vg1 at 0.9 V and vcas near the supply at every corner. With the vg1 pull-up removed the bias started, but its comparator output floated up with the supply ramp and left the pull-ups half on. The comparator's NMOS is now 0.5 by 4 um, so the mirror wins once it carries about half of its current, and a 0.15 pF MIM holds the comparator output low while the supply ramps, so both pull-ups start fully on.

Model bench stopped at fast_cold by its own MIM check
-----------------------------------------------------

The model's mismatch step checks that each measured capacitor holds at least the MIM that its drawn size gives. It computed that MIM at the kit's typical density, so at fast_cold, whose bcs capacitors are 10 % thinner, the measured C1 of 9.78 pF fell below the 10.79 pF it expected and the bench stopped, which voided that corner's S21 comparison too (``signoff sim ... model --corner fast_cold``). The check now allows for the kit's 10 % capacitor corners.
