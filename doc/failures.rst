Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix.

Notch too high and high band cut by its skirt
---------------------------------------------

The first hand-sized schematic put the notch minimum at 1.35 GHz, left S21 at 7 dB at 1.57 GHz and S11 at -6.8 dB at both band edges (sparams at typical). The tank sizes ignored the device capacitance at the cascode node, and the output trap's skirt added to the tank's. The passive values and L_D were then set by a Nelder-Mead search over ngspice runs of the whole circuit, first at typical and later at all four corners, starting from the hand sizes. The search script was run outside the repository and is not part of the project, so the values in ``cells/`` are its rounded result.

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
