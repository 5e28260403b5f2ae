Runs outside CI
===============

These runs are longer or wider than the sign-off run. Each names its command and whether it ran on the schematics or on the extracted core.

Inductor search
---------------

``make tune`` runs ``caudal_notch/tune.py``. It varies Lg, Ls, L_D, L1, L2 and L3 by Nelder-Mead and, for each trial, runs sparams with the notch on and off and noise with it on at the four corners, and sparams and noise at slow_hot with the spirals' DC resistance at both ends of TopMetal2's sheet resistance (rsheet_scale 0.682 and 1.318). Its objective is the least margin of S21 above 10.5 dB with the notch on and 9 dB with it off, notch depth above 8 dB, S11 below -9 dB and NF below 4.6 dB, the same aims less 0.3 dB at the two ends of the sheet resistance, and each varied spiral's self-resonance with one end grounded at least 10 % above 2.5 GHz, from the fitted model. The margins are taken as a soft minimum with a 0.2 dB width. ``--schematic`` runs the core's schematic, ``--without-noise`` and ``--without-ends`` leave those runs out.

The values in ``cells/caudal_notch.spice`` come from the redrawn core (M1 at 1200 µm, S2, the damping resistor from cs) and the EM-fitted spirals. A first search on the schematic was dropped after one trial, because without the drawn core's capacitance the tank sat well above its extracted frequency and the notch depth at fast_cold was 0.2 dB. ``python3 -m caudal_notch.tune --without-noise --without-ends --evaluations 30`` then ran on the extracted core with sparams alone, from Lg 4.85 nH, Ls 0.55 nH, L_D 17 nH, L1 3.9 nH, L2 3.1 nH and L3 1.45 nH. Each trial took about 3 minutes on 8 cores. It was stopped after 9 trials. The start was the best of them but one: its least margin was -0.67 dB, on S11 over 824 to 960 MHz at slow_hot (-8.33 dB). Raising L_D to 18.26 nH left every margin within 0.31 dB of its aim, the least being L_D's self-resonance (2.65 against 2.75 GHz), and a longer L2 or L3 took notch depth at slow_cold to 6.2 and 6.3 dB. L_D was set to 17.5 nH, where its fitted self-resonance is 2.75 GHz, and that point was run once with every part of the objective (sparams, noise and both ends of the sheet resistance) on the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Where
     - Aim
   * - S21, notch on
     - 10.15 dB
     - 1.57 to 2.5 GHz, fast_cold
     - 10.5 dB
   * - S21, notch off
     - 9.48 dB
     - 824 to 960 MHz, slow_hot
     - 9 dB
   * - notch depth
     - 8.09 dB
     - fast_cold
     - 8 dB
   * - S11, greatest
     - -8.39 dB
     - 824 to 960 MHz, slow_hot
     - -9 dB
   * - NF, greatest
     - 3.96 dB
     - 1.57 to 2.5 GHz, slow_hot
     - 4.6 dB
   * - S21 at 14.5 mohm per square
     - 9.19 dB
     - 824 to 960 MHz, slow_hot
     - 10.2 dB
   * - notch depth at 14.5 mohm per square
     - 7.20 dB
     - slow_hot
     - 7.7 dB

In the CI run of 0b8c209, with the same inductors, the S21 minimum between 1.0 and 1.5 GHz lies at 1.200 GHz at both slow corners, 1.253 GHz at typical and 1.312 GHz at fast_cold. The aims on S21 with the notch on, S11 and the slow_hot figures at the high sheet resistance are missed, by 0.35, 0.61 and up to 1 dB. Every sparams and noise row that was run held at that point, the least margin being 0.19 dB on S21 over 824 to 960 MHz at slow_hot and 14.5 mohm per square. NF at slow_hot with 14.5 mohm per square was not finished in that run, because each noise run at slow_hot took 8 minutes or more. The CI run of 0b8c209 gave 3.97 and 4.15 dB there.

Noise at 0.9 ohm per nH
-----------------------

``signoff sim signoff/caudal_notch.toml noise --corner slow_hot --at notch=1 --at rsheet_scale=1.55`` ran once on the extracted core of the redrawn design with the values of ``cells/caudal_notch.spice`` and the level-shift resistor xrls at 3.7 kohm, a trial value since returned to 2.4 kohm (``doc/failures.rst``). rsheet_scale of 1.55 gives L_D 0.9 ohm per nH of DC resistance (15.7 ohm at 17.5 nH), TopMetal2 at 17 mohm per square, beyond the metal's spread. NF over 824 to 960 MHz was 4.17 dB and over 1.57 to 2.5 GHz 4.30 dB, against 3.97 and 4.15 dB at 14.5 mohm per square in the CI run of 0b8c209, which holds the same values. The run took about 12 minutes on one core, most of it in the operating point's gmin stepping.

Crossings
---------

``make crossings`` runs op, switch and sparams (notch on) at the crossings of the specification's ranges, on the extracted core. The corners are defined in ``signoff/crossings/caudal_notch_crossings.toml``, which adds them to the sign-off configuration. The run before it was on the redrawn core (M1 at 1200 µm, S2, the damping resistor from cs) with the EM-fitted spirals at their nominal sheet resistance and the values of ``cells/caudal_notch.spice``. Every bench ran with the level-shift resistor xrls at 2.4 kohm, as the design holds it (a trial at 3.7 kohm is in ``doc/failures.rst``).

The last run is on the core of 98c6c50, with C_out and C_dc at 12.2 pF, the wire loads of the RF tracks and the wiring to the spirals in the top cell, each spiral its own drawn coil and R_D at 325 ohm (``make crossings``, with the op and sparams parts at 11 mohm per square). It adds two crossings at the hot end with low supply and bcs passives, ss and ff at 1.08 V and 85 C. Every sparams row and the m1_current row hold at every crossing. S21 is lowest at ss, 1.08 V, 85 C with bcs passives, where the least S21 over 1.57 to 2.5 GHz is 9.27 dB at the 1.57 GHz edge, and M1 runs at 5.404 mA there, against the row's 5.4 mA. M1 is highest at ff, 1.32 V, 85 C with wcs passives, 6.553 mA against the row's 6.6 mA. Power there is 29.20 mW, which no row judges, since the specification states power at typical only. Notch depth is at least 7.30 dB, at the wcs crossings, where the minimum lies at 1.19 GHz, and the bcs crossings put the minimum at 1.30 GHz. The Ron column is from the switch bench with the tank and trap coils opened in its own copy of the top cell (``make switch-top``), run at the same crossings on the same circuit. The Ron column of the run on ad2198d below opened the coils by setting l to 1 H, where the pi model's own capacitance, which grows with l, bridged each switch with the wiring to its coils, so its 0.25 ohm for S3 and about 2 to 2.5 ohm for S are not the switches' own resistance.

.. list-table::
   :header-rows: 1

   * - Crossing
     - M1 (mA)
     - Headroom (mV)
     - Ron S / S3 (ohm)
     - S21 low / high (dB)
     - Notch (dB)
     - S11 low / high (dB)
     - K / K cm / mu
   * - ss, 1.08 V, -20 C, bcs
     - 5.422
     - 73.6
     - 1.18 / 1.48
     - 11.16 / 10.91
     - 8.11
     - -8.61 / -9.52
     - 1.60 / 1.142 / 1.026
   * - ss, 1.08 V, 85 C, bcs
     - 5.404
     - 63.3
     - 1.39 / 1.75
     - 9.80 / 9.27
     - 8.66
     - -7.62 / -9.05
     - 1.90 / 1.136 / 1.029
   * - ff, 1.32 V, 85 C, wcs
     - 6.553
     - 74.4
     - 1.08 / 1.29
     - 11.30 / 11.99
     - 7.45
     - -8.51 / -9.10
     - 1.66 / 1.151 / 1.032
   * - ff, 1.08 V, 85 C
     - 6.101
     - 98.1
     - 1.31 / 1.59
     - 11.05 / 10.80
     - 10.02
     - -8.13 / -8.99
     - 1.87 / 1.147 / 1.030
   * - ff, 1.08 V, 85 C, bcs
     - 5.855
     - 72.9
     - 1.28 / 1.59
     - 10.29 / 9.50
     - 8.59
     - -7.84 / -9.20
     - 1.93 / 1.147 / 1.027
   * - tt, 1.2 V, 27 C, bcs
     - 5.616
     - 81.7
     - 1.02 / 1.26
     - 10.76 / 10.29
     - 8.40
     - -8.23 / -9.46
     - 1.72 / 1.146 / 1.026
   * - tt, 1.2 V, 27 C, wcs
     - 6.111
     - 130.1
     - 1.06 / 1.26
     - 11.47 / 11.89
     - 7.30
     - -8.71 / -8.99
     - 1.60 / 1.147 / 1.033

The run on the core of ad2198d, with 9.1 pF output DC blocks and without the two crossings at 85 C and 1.08 V with bcs passives, had the wire loads of the RF tracks and the wiring to the spirals in the top cell, each spiral its own drawn coil and R_D at 325 ohm (``make crossings``, with the op and sparams parts at 11 mohm per square). Every sparams row and the m1_current row held at each of its crossings, but an sparams run of the same circuit on afc6a6f at ss, 1.08 V, 85 C with bcs passives read 8.89 dB over 1.57 to 2.5 GHz (``doc/failures.rst``, upper band below 9 dB at the hot bcs crossing). M1 was highest at ff, 1.32 V, 85 C with wcs passives, 6.557 mA against the row's 6.6 mA. Power there was 29.21 mW, which no row judges, since the specification states power at typical only. Notch depth was at least 7.55 dB, at the wcs crossings, where the minimum lay at 1.19 GHz.

.. list-table::
   :header-rows: 1

   * - Crossing
     - M1 (mA)
     - Headroom (mV)
     - Ron S / S3 (ohm)
     - S21 low / high (dB)
     - Notch (dB)
     - S11 low / high (dB)
     - K / K cm / mu
   * - ss, 1.08 V, -20 C, bcs
     - 5.425
     - 73.6
     - 2.44 / 0.26
     - 10.60 / 10.52
     - 7.89
     - -8.96 / -9.59
     - 1.59 / 1.145 / 1.018
   * - ff, 1.32 V, 85 C, wcs
     - 6.557
     - 74.4
     - 1.98 / 0.25
     - 11.17 / 11.97
     - 7.70
     - -8.76 / -9.14
     - 1.66 / 1.154 / 1.022
   * - ff, 1.08 V, 85 C
     - 6.104
     - 98.1
     - 2.25 / 0.26
     - 10.61 / 10.77
     - 10.14
     - -8.40 / -9.05
     - 1.87 / 1.151 / 1.020
   * - tt, 1.2 V, 27 C, bcs
     - 5.619
     - 81.7
     - 2.33 / 0.25
     - 10.19 / 9.89
     - 8.18
     - -8.54 / -9.55
     - 1.72 / 1.149 / 1.018
   * - tt, 1.2 V, 27 C, wcs
     - 6.114
     - 130.1
     - 1.98 / 0.25
     - 11.35 / 11.87
     - 7.55
     - -8.98 / -9.04
     - 1.59 / 1.150 / 1.022

.. list-table::
   :header-rows: 1

   * - Crossing
     - M1 current
     - Headroom
     - Ron of S / S3
     - S21 low / high
     - Notch
     - S11 low / high
     - K / common-mode K
   * - ss, 1.08 V, -20 C, bcs passives
     - 5.55 mA
     - 73.8 mV
     - 2.43 / 1.48 ohm
     - 10.65 / 9.72 dB
     - 8.20 dB
     - -9.26 / -10.82 dB
     - 1.80 / 1.23
   * - ff, 1.32 V, 85 C, wcs passives
     - 6.72 mA
     - 11.5 mV (xm2r)
     - 1.93 / 1.29 ohm
     - 11.23 / 11.96 dB
     - 9.23 dB
     - -9.09 / -10.14 dB
     - 1.81 / 1.24
   * - ff, 1.08 V, 85 C, typical passives
     - 6.25 mA
     - 51.5 mV
     - 2.21 / 1.59 ohm
     - 10.73 / 10.70 dB
     - 11.61 dB
     - -8.65 / -9.90 dB
     - 2.03 / 1.24
   * - tt, 1.2 V, 27 C, bcs passives
     - 5.75 mA
     - 78.6 mV
     - 2.32 / 1.26 ohm
     - 10.25 / 9.13 dB
     - 8.52 dB
     - -8.80 / -10.63 dB
     - 1.92 / 1.24
   * - tt, 1.2 V, 27 C, wcs passives
     - 6.26 mA
     - 126.3 mV
     - 1.93 / 1.26 ohm
     - 11.39 / 11.88 dB
     - 9.06 dB
     - -9.32 / -10.04 dB
     - 1.76 / 1.24

Every locked row holds at every crossing. At ff, 1.32 V, 85 C with wcs passives M1 runs at 6.72 mA, 1.8 % above the m1_current row's 6.6 mA, because the replica's 365 ohm source rppd follows the passive corner while M1's own source path is metal and bond wire, and the M2 replica xm2r sits 11.5 mV above saturation against the headroom row's 50 mV. With xrls back at 3.7 kohm (``doc/failures.rst``, M2 replica near triode), the op part was run again at every crossing on the core with the resistors beside S2. The headroom is then at least 73.6 mV (ss, 1.08 V, -20 C with bcs passives, and 74.4 mV at ff, 1.32 V, 85 C with wcs passives), and M1 runs at 5.54 to 6.69 mA. M1 at the ff, wcs crossing stands in ``signoff/pending``. The other columns of the table are from the run with 2.4 kohm. S21 over 1.57 to 2.5 GHz is lowest at tt with bcs passives (9.13 dB), where R_D is lowest.

The runs below are those of earlier revisions of the design.

The table below was run on the schematics, before the core was drawn, with the inductors of the first search. The corners are defined in ``signoff/crossings/caudal_notch_crossings.toml``, which adds them to the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Crossing
     - M1 current
     - Headroom
     - Ron of S
     - S21 low / high
     - Notch
     - S11 low / high
     - K
   * - ss, 1.08 V, -20 C, bcs passives
     - 5.72 mA
     - 35.8 mV (xm1s)
     - 1.59 ohm
     - 11.91 / 10.62 dB
     - 8.34 dB
     - -9.82 / -10.60 dB
     - 1.49
   * - ff, 1.32 V, 85 C, wcs passives
     - 6.10 mA
     - -23.9 mV (xm2s)
     - 1.39 ohm
     - 12.28 / 13.34 dB
     - 8.58 dB
     - -9.48 / -13.68 dB
     - 1.53
   * - ff, 1.08 V, 85 C, typical passives
     - 5.94 mA
     - 31.7 mV (xm2s)
     - 1.70 ohm
     - 11.99 / 11.88 dB
     - 13.04 dB
     - -9.09 / -14.33 dB
     - 1.58
   * - tt, 1.2 V, 27 C, bcs passives
     - 5.80 mA
     - 55.8 mV
     - 1.36 ohm
     - 11.73 / 10.28 dB
     - 8.81 dB
     - -9.49 / -11.20 dB
     - 1.53
   * - tt, 1.2 V, 27 C, wcs passives
     - 5.99 mA
     - 86.8 mV
     - 1.36 ohm
     - 12.70 / 13.70 dB
     - 8.47 dB
     - -10.00 / -12.63 dB
     - 1.49

Every locked row held at every crossing, and M1 stayed within 5 % of 6 mA. The headroom row (50 mV) was missed at three crossings with that bias: at ff and 85 C the level-shift copy's cascode xm2s (-23.9 mV at 1.32 V with wcs, 31.7 mV at 1.08 V), and at ss, -20 C with bcs passives M1 (41.4 mV) and its copies (35.8 mV in xm1s). The bias was then repaired (``doc/failures.rst``, level-shift copy out of saturation), and the op bench was run again at every corner and crossing on the schematics of this revision (``signoff sim`` with lna_core's schematic in place of its layout):

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Headroom
     - M1 margin
     - M1 current
     - x
     - Power-up to 2 %
   * - typical
     - 85.6 mV
     - 97.0 mV
     - 6.01 mA
     - 291 mV
     - 366 ns
   * - slow_cold
     - 66.4 mV
     - 96.8 mV
     - 6.00 mA
     - 272 mV
     - 467 ns
   * - slow_hot
     - 55.0 mV (M4)
     - 92.5 mV
     - 6.07 mA
     - 294 mV
     - 453 ns
   * - fast_cold
     - 83.2 mV
     - 100.4 mV
     - 5.96 mA
     - 285 mV
     - 270 ns
   * - ss, 1.08 V, -20 C, bcs passives
     - 50.9 mV (mirror feed xmn)
     - 58.4 mV
     - 5.72 mA
     - 232 mV
     - 334 ns
   * - ff, 1.32 V, 85 C, wcs passives
     - 89.5 mV
     - 145.1 mV
     - 6.48 mA
     - 360 mV
     - 353 ns
   * - ff, 1.08 V, 85 C, typical passives
     - 76.4 mV
     - 90.1 mV
     - 6.19 mA
     - 303 mV
     - 338 ns
   * - tt, 1.2 V, 27 C, bcs passives
     - 61.5 mV
     - 73.7 mV
     - 5.84 mA
     - 267 mV
     - 302 ns
   * - tt, 1.2 V, 27 C, wcs passives
     - 109.5 mV
     - 120.1 mV
     - 6.16 mA
     - 314 mV
     - 433 ns

The headroom row now holds at every crossing, with the least margin at the ss, bcs crossing, where the cascode node x still follows the vcas leg's resistor. M1 stays within 8 % of 6 mA, and is highest at ff, 85 C with wcs passives, where the diode copy's higher drain voltage gives it a smaller share of iref than the replica. Ron of S and S3 from the switch bench in the same run lies between 1.1 and 1.9 ohm.

The sparams part of ``make crossings`` was run again on the extracted core with the present inductors:

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 low / high
     - Notch
     - Minimum at
     - S11 low / high
     - K
   * - ss, 1.08 V, -20 C, bcs passives
     - 12.24 / 10.33 dB
     - 8.56 dB
     - 1.301 GHz
     - -10.58 / -12.06 dB
     - 1.50
   * - ff, 1.32 V, 85 C, wcs passives
     - 12.73 / 11.91 dB
     - 9.06 dB
     - 1.178 GHz
     - -9.87 / -13.28 dB
     - 1.53
   * - ff, 1.08 V, 85 C, typical passives
     - 12.34 / 11.09 dB
     - 12.75 dB
     - 1.234 GHz
     - -9.56 / -14.54 dB
     - 1.58
   * - tt, 1.2 V, 27 C, bcs passives
     - 12.06 / 9.92 dB
     - 9.02 dB
     - 1.301 GHz
     - -10.23 / -12.99 dB
     - 1.53
   * - tt, 1.2 V, 27 C, wcs passives
     - 13.17 / 12.22 dB
     - 8.79 dB
     - 1.179 GHz
     - -10.46 / -14.05 dB
     - 1.49

The notch is at least 8.56 dB deep at every crossing. The capacitor corner moves the minimum by about 5 % either way, so the bcs crossings put it at 1.30 GHz and the wcs ones at 1.18 GHz.

Mismatch, 200 samples
---------------------

``make mc SEED=3`` runs 200 mismatch samples at typical from seed 3, on the extracted core. In the run of revision 8af6225 (the six targets below) the sigma of the gain imbalance was 0.0319 dB and that of the phase imbalance 0.176 degrees, so 3 sigma about the mean is 0.096 dB and 0.53 degrees, inside the 0.15 dB and 1.5 degree targets of the budget. The samples spread from -0.112 to 0.062 dB and from -0.476 to 0.360 degrees. The record that stood here before gave 0.14 dB and 0.68 degrees for a run on the schematics of an earlier revision; the target has run on the extracted core since the core was drawn.

On the circuit of 4f90e9f the same target printed, over its 200 samples, a gain imbalance with a mean of -0.03721 dB, a sigma of 0.02811 dB and a 3 sigma of 0.08434 dB, and a phase imbalance with a mean of -0.2128 degrees and a 3 sigma of 0.3817 degrees. Under signoff's statistic 3sigma the rows' figures are the ends nearer a limit, -0.1215 dB and -0.5945 degrees, as signoff's own row lines give them (-0.1215426 dB and -0.594476 degrees).

On the circuit of 044fd94, whose halves are mirror images and which carries the wire loads, the same target printed a gain imbalance with a mean of 0.001759 dB, a sigma of 0.02541 dB and a 3 sigma of 0.07624 dB, and a phase imbalance with a mean of 0.0001215 degrees and a 3 sigma of 0.3175 degrees (the fresh-clone trial below). The rows' figures under statistic 3sigma are 0.078 dB and 0.3176 degrees.

Supply sweep at slow_cold
-------------------------

``make vdd-sweep`` runs the op bench at slow_cold with vdd at 1.0, 1.08, 1.2 and 1.32 V, on the schematics.

.. list-table::
   :header-rows: 1

   * - vdd
     - Headroom
     - M1 current
     - M3 current
   * - 1.0 V
     - 27.5 mV (M4)
     - 5.89 mA
     - 2.69 mA
   * - 1.08 V
     - 62.5 mV
     - 5.91 mA
     - 2.95 mA
   * - 1.2 V
     - 83.9 mV
     - 5.93 mA
     - 3.31 mA
   * - 1.32 V
     - 102.8 mV
     - 5.95 mA
     - 3.64 mA

Over the specified supply range every core and bias device is at least 62 mV above saturation and M1 moves by 0.7 %. At 1.0 V, below that range, M4 keeps 27.5 mV.

Noise contributions on the extracted core
-----------------------------------------

``make noise-parts`` runs the noise_parts bench at typical on the extracted core of this revision, with the 2.4 kohm gate feeds: one noise point at 2 GHz, with each noise source of each device kept, grouped by the device's gate net or resistor nets. The shares of the output noise density are below. M1 and M2 run on the kit's RF model finger by finger, so their gate resistance and substrate network appear as sources of their own.

.. list-table::
   :header-rows: 1

   * - Source
     - Share
   * - M1 channel (drain and induced gate noise)
     - 38.0 %
   * - M2 channel
     - 16.7 %
   * - M1 gate resistance
     - 5.6 %
   * - M1 substrate network
     - 5.3 %
   * - M4 and M3
     - 5.1 % and 5.0 %
   * - Rf
     - 4.1 %
   * - Lg loss
     - 2.8 %
   * - switch S
     - 2.6 %
   * - M2 gate resistance
     - 2.5 %
   * - R_D
     - 2.4 %
   * - M1 flicker
     - 2.0 %
   * - tank inductor loss
     - 1.9 %
   * - M2 substrate network
     - 1.8 %
   * - gate feed R_G
     - 1.5 %
   * - everything else
     - 2.7 %

On the schematic, where the kit's 40 ohm gate offset counts once per instance, the same noise bench read 3.76 and 5.24 dB at typical with rfmode=1 on M1 and M2; the extracted core reads the values in the README.

Model against the extracted core
--------------------------------

The model bench ran in the sign-off run of the revision that adds it (``signoff run signoff/caudal_notch.toml``, SIGNOFF PASS), about 48 s a corner. The model's S21 is within 0.091, 0.096, 0.083 and 0.105 dB of the extracted transistors over both bands at typical, slow_cold, slow_hot and fast_cold. With lna_core's schematic in place of its extraction (``signoff sim ... model --schematic`` at typical) the error was 3.62 dB, because the kit's RF model then counts its gate resistance once per instance and adds a loss at d that the half circuit's elements do not hold; on the extraction that loss is negligible.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - stop frequency of the built tank, model
     - 1.250 GHz
     - 1.192 GHz
     - 1.192 GHz
     - 1.317 GHz
   * - S21 minimum, extracted sparams
     - 1.235 GHz
     - 1.178 GHz
     - 1.178 GHz
     - 1.301 GHz
   * - stop frequency of equation 2
     - 1.079 GHz
     - 1.029 GHz
     - 1.029 GHz
     - 1.137 GHz
   * - NF over 1.57 to 2.5 GHz, equation 10
     - 3.65 dB
     - 3.54 dB
     - 3.78 dB
     - 3.56 dB
   * - NF over 1.57 to 2.5 GHz, extracted noise
     - 4.12 dB
     - 3.64 dB
     - 4.86 dB
     - 3.55 dB
   * - IIP3 at 2 GHz, model
     - 6.5 dBm
     - 6.5 dBm
     - 6.8 dBm
     - 7.5 dBm

Equation 2 takes the cascode node's capacitance as the one that equation 1 assumes and leaves out C_b, so it sits 14 % low; the built form, with the measured C1, C_b and Ron, lies 1.2 % above the transistors' minimum. Equation 10 counts Rs, Rf, M1 with R_D and M3 with its load, with the paper's Gamma of 2; it leaves out M2, the RF model's gate resistance and substrate network and the inductor losses, which together make up about a third of the output noise at 2 GHz (noise contributions above), so it reads low.

``make two-tone`` runs two tones at 1.99 and 2.01 GHz on the whole circuit at typical, on the extracted core, at -20 and -15 dBm of available power a tone from the 100 ohm differential source. Its run on the circuit of 98c6c50 put the third-order products 18.1 and 19.1 dB below the tones at -20 dBm, which gives an intercept of -10.7 dBm, and 14.6 dB below them at -15 dBm (-7.7 dBm). The tone gain was 14.07 and 11.01 dB, against a small-signal S21 of 16.75 dB at 2 GHz in the sparams bench, so both powers lie in compression, and at -15 dBm the products no longer follow the third-order slope. The -10.7 dBm at -20 dBm is the figure that the datasheet and the README give for the transistors. The model's 5.18 dBm at typical holds only M1's transconductance nonlinearity (its Taylor coefficients from a DC sweep of the extracted core's gate) inside the input network, so it lies about 16 dB above the transistors. The stretch row reads the model's figure, as the specification states, and the transistors' -10.7 dBm also meets its -15 dBm.

The model's 3 sigma imbalance at 2 GHz, from the kit's mismatch coefficients and the drawn sizes, is 0.233 dB and 1.01 degrees at typical, against 0.12 dB and 0.62 degrees from the 50 mismatch samples of the same run and 0.096 dB and 0.53 degrees from 200 samples on the extracted core (above). The model takes each element of each half as independent and applies a square-law rule to the transconductances (M1 at the shared gate voltage, M2 and M3 at a current set elsewhere). It reads about twice the imbalance of the samples, and the cause was not traced.

Pi inductor model, a first look
-------------------------------

The drain load was tried once with the shunt capacitance that the open SG13G2 spiral data call for (design review, E1 and F2). Each inductor of ``cells/inductor.spice`` was given 12 fF per nH from each terminal to the board's ground, L_D was set in ``cells/caudal_notch.spice``, and nothing else was changed. sparams ran on the extracted core of revision 6b744c1, whose circuit is that of the sign-off run (``signoff sim ... sparams --at indq=0 --at biased=0``); neither change is committed. S21 is the least over each band and the notch depth that of the sparams bench.

.. list-table::
   :header-rows: 1

   * - L_D
     - Corner
     - S21 low / high, notch on
     - Notch depth
     - S11 low
     - S21 high, notch off
   * - 24.9 nH
     - typical
     - 13.84 / 8.06 dB
     - 8.53 dB
     - -10.96 dB
     - 1.73 dB
   * - 24.9 nH
     - slow_hot
     - 12.76 / 6.26 dB
     - 3.34 dB
     - -8.13 dB
     - -0.22 dB
   * - 19 nH
     - typical
     - 12.09 / 9.63 dB
     - 10.37 dB
     - -9.20 dB
     - 2.94 dB
   * - 19 nH
     - slow_hot
     - 11.46 / 7.79 dB
     - 5.15 dB
     - -8.34 dB
     - 0.97 dB
   * - 15 nH
     - typical
     - 10.32 / 11.09 dB
     - 11.83 dB
     - -7.32 dB
     - 4.03 dB
   * - 15 nH
     - slow_hot
     - 9.78 / 9.23 dB
     - 7.38 dB
     - -6.76 dB
     - 2.04 dB
   * - 12 nH
     - typical
     - 8.53 / 10.94 dB
     - 11.23 dB
     - -6.13 dB
     - 5.10 dB
   * - 12 nH
     - slow_hot
     - 7.92 / 10.72 dB
     - 7.26 dB
     - -5.72 dB
     - 3.09 dB

The 24.9 nH row at typical gives the figures of the design review's E1. A smaller L_D moves gain from the low band to the high band, as the budget of F2 expects, and no value holds both bands at 9 dB and S11 at -7 dB at slow_hot without a retune. With the notch off the shunt capacitance of the tank inductors makes the upper band far worse than without it (7.66 dB at typical in the sign-off run), so the notch-off state must be designed with the pi model in place.

The specification's targets on a fresh clone
--------------------------------------------

The six targets were run again in their order on a fresh clone of revision 044fd94, which carries the wire loads and each spiral's own coil, with an empty HOME after ``make venv``, on the same machine and with nothing else running. Each target was timed by ``/usr/bin/time -v``, and the rise of the machine's memory in use over the start of the target was read once a second. Every target exited 0.

.. list-table::
   :header-rows: 1

   * - Target
     - Wall time
     - Peak memory of one process
     - Rise of the machine's memory in use
   * - ``make sparams CORNER=slow TEMP=85 NOTCH=on``
     - 42.7 s, including the drawing of the core
     - 0.65 GB
     - 0.80 GB
   * - ``make noise CORNER=fast TEMP=-20``
     - 50.2 s
     - 0.17 GB
     - 0.22 GB
   * - ``make mc SEED=3``
     - 2 min 9 s
     - 0.17 GB
     - 1.19 GB
   * - ``make layout extract``
     - 59.6 s
     - 0.65 GB
     - 2.57 GB
   * - ``make model CORNER=typical``
     - 39.6 s
     - 0.68 GB
     - 0.63 GB
   * - ``make datasheet``
     - 16 min 54 s, of which the sign-off run of ``signoff/caudal_notch.toml`` takes all but a few seconds
     - 0.68 GB
     - 5.09 GB

``make sparams`` printed S21 of 10.20 and 10.23 dB at slow_hot with the notch on, ``make noise`` NF of 2.55 and 3.32 dB at fast_cold, ``make mc`` a mean gain imbalance of 0.0018 dB with 3 sigma of 0.076 dB over 200 samples, and ``make model`` a model error of 0.288 dB at typical. The sign-off run that ``make datasheet`` made ended SIGNOFF PASS, and its figures equal those of a run of the same circuit from the working tree. It fed the README's results and ``doc/datasheet.md`` until the output DC blocks were enlarged. They now come from the sign-off run of ``.ci/run`` on ec5ec1b. The mismatch samples now take 2 min 9 s against 8 min 23 s below, and the cause was not traced.

The trial before it ran on revision 8af6225:

The six targets of the specification were run in their order on a fresh clone of revision 8af6225, with an empty HOME and the requirements installed, on a machine with 8 cores and 23 GB of memory, one after the other and with nothing else running. Each was timed by ``/usr/bin/time -v``, whose peak resident memory is that of the largest single process of the target. The memory in use on the whole machine was also read once a second, and its rise over the start of the target is given beside it, since the sign-off runs eight simulations at once.

.. list-table::
   :header-rows: 1

   * - Target
     - Exit
     - Wall time
     - Peak memory of one process
     - Rise of the machine's memory in use
   * - ``make sparams CORNER=slow TEMP=85 NOTCH=on``
     - 0
     - 1 min 2 s, including the drawing of the core
     - 1.77 GB
     - 1.77 GB
   * - ``make noise CORNER=fast TEMP=-20``
     - 0
     - 40 s
     - 0.14 GB
     - 0.12 GB
   * - ``make mc SEED=3``
     - 0
     - 8 min 23 s
     - 0.42 GB
     - 1.69 GB
   * - ``make layout extract``
     - 0
     - 1 min 41 s
     - 1.77 GB
     - 6.4 GB
   * - ``make model CORNER=typical``
     - 0
     - 59 s
     - 0.45 GB
     - 0.54 GB
   * - ``make datasheet``
     - 0
     - 27 min 47 s, of which the sign-off run of ``signoff/caudal_notch.toml`` takes all but a few seconds
     - 1.77 GB
     - 12.8 GB

The figures that the first five printed are those of the sign-off run that ``make datasheet`` then made (S21 of 12.22 and 10.59 dB at slow_hot with the notch on, NF of 2.15 and 3.55 dB at fast_cold, a model error of 0.0913 dB at typical). That run ended SIGNOFF PASS, and it feeds both the README's results and ``doc/datasheet.md``. The model bench's peak of 0.45 GB is that of its block deck, which before saved every vector of the extracted core in each of its AC analyses and peaked at 6.0 GB.

Set-up, arguments and netlists on a fresh clone
-----------------------------------------------

The Python set-up of ``.ci/run`` (everything before ``make -j2 check``) was run on a scratch clone of revision 2711a30 with an empty HOME and PATH set to ``/usr/local/bin:/usr/bin:/bin``, where python3 is Debian's Python 3.13, whose pip refuses to install (PEP 668: ``python3 -m pip install -r requirements.txt`` exits 1 with "externally-managed-environment"). python3-venv was present, so no apt package was installed. ``make venv`` made ``.venv`` with numpy 2.5.5, scipy 1.18.1, scikit-rf 2.3.0, matplotlib 3.11.2 and pytest 9.2.0 in 32 s, python3 on PATH was then ``.venv/bin/python3``, and ``make test`` passed there (295 tests, one expected failure) with PDK_ROOT set. ``make noise CORNER=typical`` on the same clone and PATH drew the core and gave 2.9119 and 3.5341 dB, the figures of the sign-off run. Its post command, ``python3 -m caudal_notch.measure noise``, needs scipy and scikit-rf, which Debian's Python there does not have, so it ran on the venv. ``.ci/run`` itself was not run.

Every bench target, ``make mc SEED=3`` and ``make model`` were run once at typical on the extracted core, whose circuit is that of 4f90e9f, with the notch on where the deck has one. Each printed the netlist of each cell as "lna_core from its Magic extraction (capacitance only) and lna_bias from its schematic with estimated wire loads" and exited 0. The figures agree with those of the sign-off run at typical (sparams 11.158 and 11.607 dB, notch depth 11.075 dB, noise 2.9119 and 3.5341 dB, op 5.986 mA and 23.398 mW, loop 0.035 % and 223 ns, switch 2.1105 and 1.2603 ohm, enable 11.479, -3.6176 and 11.46 dB with 11 and 8 ns, model 0.11723 dB, function 11.542 dB and 23.396 mW). The mismatch figures are in the mismatch section above.

These were refused before anything ran, each with exit 2 and the message given (``make ARGUMENTS`` by hand):

.. list-table::
   :header-rows: 1

   * - Arguments
     - Message
   * - ``model NOTCH=off``
     - NOTCH=off is refused: make model takes CORNER and TEMP
   * - ``loop SEED=3``
     - SEED=3 is refused: make loop takes CORNER, TEMP and NOTCH
   * - ``op NOTCH=off``
     - NOTCH=off is refused: bench op has no notch state, so make op takes CORNER and TEMP
   * - ``enable NOTCH=off``
     - NOTCH=off is refused: bench enable has no notch state, so make enable takes CORNER and TEMP
   * - ``two-tone NOTCH=on``
     - NOTCH=on is refused: make two-tone takes CORNER and TEMP
   * - ``datasheet CORNER=slow``
     - CORNER=slow is refused: make datasheet takes no argument
   * - ``layout extract TEMP=85``
     - TEMP=85 is refused: make layout takes no argument

``make mc NOTCH=off SEED=3`` is accepted and runs in ``build/sim/mc/typical_notch_off_seed_3``, apart from the notch-on results (``make -n`` in ``tests/test_targets.py``). Its samples were not run.

Peak memory of the benches
--------------------------

Each bench was run once at typical with its make target, and a copy of its run folder was then run by hand, one at a time, as ``cd RUN && SPICE_USERINIT_DIR=OUT/spice /usr/bin/time -v ngspice -b run.sp`` with OUT the target's folder under build/sim. The model bench is a command, so its two decks (whole.sp, the S-parameters of the whole circuit, and blocks.sp, the core's admittances) were run the same way. The memory is the maximum resident set size that ``/usr/bin/time -v`` prints, in kB and in GB of 10^6 kB. The make targets of the longer benches ran beside some of these runs on the same two cores, so the wall times are not those of a quiet machine. The aim is 0.5 GB a bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Peak resident memory, kB
     - GB
     - Wall time
   * - sparams, two sweeps (deck of 2fbb5f9)
     - 1,084,824
     - 1.08
     - 41 s
   * - sparams, four pieces
     - 647,920
     - 0.65
     - 38 s
   * - noise
     - 138,760
     - 0.14
     - 1 min 55 s
   * - op
     - 154,248
     - 0.15
     - 58 s
   * - loop
     - 153,716
     - 0.15
     - 1 min 8 s
   * - switch, every vector kept
     - 1,120,748
     - 1.12
     - 5 s
   * - switch, four nets saved
     - 160,080
     - 0.16
     - 6 s
   * - function
     - 153,924
     - 0.15
     - 5 min 4 s
   * - enable
     - 154,596
     - 0.15
     - 17 min 24 s
   * - mc, one sample, every vector kept
     - 634,380
     - 0.63
     - 5 s
   * - mc, one sample, outputs saved
     - 160,248
     - 0.16
     - 5 s
   * - model, whole.sp (sp, 1001 points)
     - 674,316
     - 0.67
     - 20 s
   * - model, blocks.sp (AC, hold currents saved)
     - 162,412
     - 0.16
     - 17 s

The sp analysis holds about 0.63 GB on the extracted core whatever its length: a single sweep of 10 points peaked at 634,616 kB, and the whole sweep in pieces of at most 250 points at 636,388 kB against 647,920 kB with pieces of at most 500. ``save`` does not reach it, because with any ``save`` line, of one node or of the S-parameter names, ngspice keeps no S-parameters ("no data saved for S-Parameters analysis; analysis not run"). sparams and the model bench's whole-circuit deck therefore stay above the aim, at 0.65 and 0.67 GB. The latter is above the 0.45 GB that ``make model`` peaked at on the core of 8af6225 (the six targets above), before the core was redrawn with M1 at 1200 µm and S2; the difference was not traced further. The sparams deck keeps pieces of at most 500 points, three below 3 GHz and one above, which rerun the operating point four times in place of twice.

Before and after the split, on the run folder of ``make sparams CORNER=typical``: both decks wrote the same 1801 frequencies, and every S-parameter of ``sparams.dat`` is equal in every digit written. The figures that the post command reads from them are therefore the same:

.. list-table::
   :header-rows: 1

   * - Figure
     - Two sweeps (2fbb5f9)
     - Four pieces
   * - s21_low_db, s21_high_db
     - 11.1575, 11.6072
     - 11.1575, 11.6072
   * - notch_db, notch_minimum_ghz
     - 11.0753, 1.24977
     - 11.0753, 1.24977
   * - s11_low_db, s11_high_db
     - -9.1329, -10.241
     - -9.1329, -10.241
   * - s22_low_db, s22_high_db
     - -5.59554, -3.82014
     - -5.59554, -3.82014
   * - k_min, k_cm_min, mu_min
     - 1.83146, 1.23896, 1.02032
     - 1.83146, 1.23896, 1.02032
   * - peak resident memory
     - 1,084,824 kB
     - 647,920 kB

The switch and mc benches run AC at one or two points, but ngspice kept every vector of the extracted core and they held 1.12 and 0.63 GB. switch now saves the four nets that its figures read and mc its two outputs. The switch target printed the same 2.1105 and 1.2603 ohm before and after, and ``make mc SEED=3``, run again with the outputs saved, wrote the same ``mc.dat`` in every digit in all 200 samples and printed the same figures.

Run times on the extracted core
-------------------------------

The redrawn core, with M1 at 1200 µm and S2, and the EM-fitted spirals are slower to simulate. In ``.ci/run`` on a clean clone of 0b8c209 the spec check of ``signoff/caudal_notch.toml`` took 2,347 s (39 min) on 8 cores, and on debdfe7 the whole of ``.ci/run`` took 45 min. Three changes then shortened it. The enable bench starts from the operating point with en high and the tones on, since the function bench covers power-up, and holds each state for 55 ns before its 20 ns window, which is enough to read a settling time up to the 50 ns row. The power at both sheet-resistance ends is read from the op bench, which ends in the same state as the function bench's idle window (23.460 mW against the function bench's 23.458 mW at typical in the run of f5e42db). ``.ci/run`` runs both configurations side by side. In ``.ci/run`` on a clean clone of f5e42db the spec check took 1,716 s with 13,231 s of bench time, the faults about 7 min, and the whole run 37 min 31 s, still above the 30 minutes that CI aims at. On f3ae048, which returned xrls to 3.7 kohm, the same run took 47 min 53 s: the spec check 2,139 s and the faults 715 s. Its enable runs started about 13 minutes after the first sparams run, because signoff starts the locked rows' runs first, so they ran to the end of the spec check. The bench time went to sparams (58 runs, 3,768 s), the enable transients (4 runs, 862 to 934 s each, 3,589 s), mc (50 runs, 1,605 s), noise (6 runs, 1,509 s), function (4 runs, 1,238 s), op (12 runs, 689 s), model (374 s), switch (232 s) and loop (227 s). sparams takes about 30 s for its operating point and 75 s for 4951 points under full load, so the rows that read only the stability factors run at 20 MHz steps (bench parameter coarse). Up to 6ca692d the operating point of every bench on the extracted core ended in gmin stepping, because the first Newton step found a singular matrix at the cascode node x (``doc/failures.rst``, operating point by gmin stepping in every bench). A relative tolerance of 1e-3 in place of 1e-4 cut the function transient at typical (debdfe7) from 4,546 to 2,144 time points but moved its 2 GHz tone gain from 15.30 to 12.20 dB, so the transients keep 1e-4.

Two changes in 4f90e9f brought ``.ci/run`` under 30 minutes. The top cell gives the operating point a nodeset, so that it no longer ends in gmin stepping (``doc/failures.rst``), and sparams sweeps in 2 MHz steps only to 3 GHz, with 20 MHz steps from 3.02 to 10 GHz in a second sweep, since ngspice keeps every node of the extracted core at every point. In ``.ci/run`` on a clean clone of 4f90e9f with an empty HOME the spec check took 1,082 s with 8,107 s of bench time, the faults 160 s, and the whole run 20 min 58 s, with both configurations SIGNOFF PASS and no figure of a row moved in its fourth significant digit except the transient rejection with en high at typical (11.48 against 11.46 dB). The bench time went to the enable transients (4 runs, 3,423 s, at most 868 s each), function (1,290 s), sparams (58 runs, 1,272 s, at most 62 s each, against 3,914 s and 216 s in the run of 6ca692d), op (810 s), noise (591 s against 1,068 s), mc (50 runs, 285 s against 1,433 s), loop (241 s), model (172 s) and switch (22 s). The enable runs started 196 to 211 s into the spec check and ended at 1,024 to 1,073 s, so they set its length. The largest resident set of any process in the run was 1.12 GB (``/usr/bin/time -v``), where a 4951-point sparams run alone had held 2.7 GB.

On 94b03f9, with the RF tracks on the top metals, ``.ci/run`` on a clean clone took 42 min 16 s, because a Palace run held six cores for its first 25 minutes and the eight ngspice runs then got about a third of a core each; its spec check took 2,321 s. Both configurations ended SIGNOFF PASS.


Timed once each with ``signoff sim`` on 8 cores, other work running beside some of them. The extracted core has 855 MOS fingers, 440 of them on the RF model.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Time
   * - sparams (4951 points, klu)
     - typical
     - 71 s
   * - noise (839 points, default solver, before the sweep was split by band)
     - typical
     - 298 s
   * - function (klu, free step until the tones)
     - slow_cold
     - 184 s
   * - enable (klu, 250 ns of tones)
     - slow_cold
     - 674 s, beside an inductor search
   * - op (klu, 1 us power-up)
     - slow_cold
     - 48 s, beside a CI run
   * - loop (klu, 1.6 us with the iref step)
     - slow_cold
     - 42 s, beside a CI run

The op bench's power-up on the extracted core at slow_cold, with the 4.7 kohm gate feeds and the first start-up, brought M1 to 3.19 mA at 0.3 us, 5.22 mA at 0.5 us, 5.57 mA at 0.6 us and 5.89 mA at 1 us (read from the Ls branch current). The gate of M1 followed vg1 through the feed with a time constant of about 140 ns. With the 2.4 kohm feeds drawn and the repaired bias, the same bench on the extracted core of this revision brings M1 at slow_cold to 5.24 mA at 0.3 us, 5.74 mA at 0.4 us and 5.91 mA at 0.5 us, against 6.00 mA at 1 us, and at slow_hot to 5.84 mA at 0.4 us and 5.99 mA at 0.5 us, against 6.07 mA. M1 stays within 2 % of its final current from 473 ns at slow_cold, 460 ns at slow_hot, 372 ns at typical and 275 ns at fast_cold (op ``startup_ns``). After the first 0.2 us one slow mode of about 90 ns remains, in which vg1 and the gates creep up together, because the gates' charging current is drawn from iref and lowers vg1 by its share over the replica's transconductance. The function and enable benches start their tones at 0.8 us.

Without klu one sparams point took about 2.4 s, so the 4951-point sweep would have taken over three hours. With klu the sweep's S-parameters differed from the default solver's by at most 3e-5 at 21 points checked.

Spiral EM runs
--------------

The spiral pi model (``spiral`` in ``cells/inductor.spice``) takes its elements from Palace runs of the kit's inductor2. ``make em`` draws each coil with the kit's PCell in KLayout's Python and runs its leads out, on TopMetal1 (TopMetal2 for one turn, where the PCell puts its pins), 52 um to a SUBGND ring that is 20 um wide and 50 um clear of the coil. A port from the ring up to each lead sits where the lead crosses the ring. gds2palace builds the model on its SG13G2_FEM_200um stack-up with surface conductors, order-2 elements, absorbing boundaries and 100 um of air, and Palace solves it on 6 MPI ranks at 16 frequencies from 0.05 to 6 GHz with its adaptive sweep. The point at 0.05 GHz stands in for DC. The conductors are meshed at 2 um, except the 8-turn coil at 3 um, because at 2 um its model (399,066 elements) would have needed more than 20 GB. Wall time is that of the model build and Palace together, and peak memory is the sum of the resident memory of Palace's processes, read once a second.

The four runs below were made on this machine (8 cores, 23 GB), one at a time, with two cores taken by other work. L, Q and the self-resonance are those with port 2 grounded, read from 1/Y11 of the EM run, beside the same figures of the fitted laws (in parentheses). R_dc is the series branch's resistance at 0.05 GHz, leads included.

.. list-table::
   :header-rows: 1

   * - Coil (w, s, d, turns)
     - TopMetal2 outline
     - Wall time
     - Peak memory
     - L at 0.9 / 2 GHz
     - Q at 0.9 / 2 GHz
     - SRF
     - R_dc
   * - 16 um, 2.1 um, 200 um, 1
     - 232 x 263 um
     - 11.3 min
     - 9.8 GB
     - 0.468 / 0.462 nH (0.466 / 0.456)
     - 4.61 / 9.04 (4.27 / 8.15)
     - above 6 GHz (38.4 GHz)
     - 0.506 ohm (0.532)
   * - 12 um, 2.1 um, 160 um, 2
     - 212 x 212 um
     - 16.2 min
     - 12.9 GB
     - 1.273 / 1.264 nH (1.286 / 1.276)
     - 4.61 / 8.92 (5.01 / 9.81)
     - above 6 GHz (19.3 GHz)
     - 1.319 ohm (1.227)
   * - 10 um, 2.1 um, 100 um, 3
     - 219 x 219 um
     - 22.1 min
     - 14.7 GB
     - 2.593 / 2.605 nH (2.612 / 2.646)
     - 5.45 / 10.01 (5.63 / 10.67)
     - above 6 GHz (11.7 GHz)
     - 2.185 ohm (2.191)
   * - 6 um, 2.1 um, 130 um, 8
     - 256 x 256 um
     - 20.9 min
     - 15.5 GB
     - 16.87 / 28.04 nH (16.66 / 26.47)
     - 6.44 / 4.66 (6.42 / 4.64)
     - 2.71 GHz (3.01 GHz)
     - 9.14 ohm (9.26)

Each run's own pi elements fit its EM admittances within 0.7 % rms on the series branch and 1.0 % on the terminal branches. The series branch of the 8-turn coil resonates near 3.1 GHz, so it is fitted below 0.8 of that frequency. The power laws of l then carry the larger part of the error. Across the four coils they hold L within 1.2 % at 0.9 GHz, Q within 10 % (the 2-turn coil at 2 GHz reads 9.81 against 8.92), and R_dc within 7 %. The 8-turn coil's self-resonance comes out 11 % high (3.01 against 2.71 GHz), and its L at 2 GHz, close to that resonance, 5.6 % low. The self-resonances above 6 GHz are the model's alone, since the runs stop there.

The 3-turn and 8-turn coils repeat the two earlier runs on this kit, which were made with 90 um leads and other meshes. The 3-turn coil's series branch gives 2.62 nH at 0.5 GHz and 2.58 nH at 2.5 GHz against 2.70 and 2.66 nH there, with its shorter leads, and a series resistance of 2.44 and 3.01 ohm against 2.35 and 3.02 ohm. Its Q with one end grounded is 3.36 at 0.5 GHz, 8.12 at 1.5 GHz and 11.56 at 2.5 GHz with a peak near 14.2 at 5 GHz, against 3.6, 8.4, 11.8 and 14 at 4.5 GHz, and its shunt capacitance at 1.5 GHz is 46 fF against 45 fF. The 8-turn coil's series branch gives 15.7 nH at 0.5 GHz and about 16.7 nH at 1 GHz, against 16.0 and 17.1 nH, and 10.4 ohm at 0.5 GHz against 9.0 ohm. Its self-resonance with one end grounded is 2.71 GHz, against about 2.8 GHz.

The table ``cells/spiral_fit.spice`` states the stack-up's sheet resistance, 11.0 mohm/sq for TopMetal2 (30.3 MS/m, 3 um) and 18.0 mohm/sq for TopMetal1 (27.8 MS/m, 2 um). The design's DC resistance rows take TopMetal2 at 7.5 and 14.5 mohm/sq, which is rsheet_scale of 0.682 and 1.318. The laws then give 0.36 and 0.70 ohm for the one-turn coil and 6.3 and 12.2 ohm for the 8-turn coil.

A fifth coil near 4.6 nH (w 8 um, d 140 um, 4 turns) was planned for L1, L2 and Lg and was not run, because each run took two to three times longer than planned. The laws between 2.7 and 15.6 nH rest on the two coils at the ends of that range. The kit's inductor2 ignores a d below a minimum that depends on w and the turns (the 2-turn coil at w 12 um drew the same 160.5 um outline for d from 50 to 100 um), and it puts a one-turn coil's pins on TopMetal2. Every spiral of ``cells/caudal_notch.spice`` takes this model in the sign-off run. The supply bond wires of ``benches/board.spice`` keep the lumped ``inductor`` with its Q of 8.

The design's coils
~~~~~~~~~~~~~~~~~~

Every spiral of ``cells/caudal_notch.spice`` has a drawn coil of its own, run in Palace and fitted with its own pi model. ``make em-coils`` draws and runs the tries listed for each coil in the Makefile (``COIL_TRIES_ld`` and so on), and ``make spiral-coils`` fits each coil's best try and writes ``cells/spiral_coils.spice``. Its subcircuits ``spiral_lg``, ``spiral_ls``, ``spiral_ld``, ``spiral_l1``, ``spiral_l2`` and ``spiral_l3`` have the ports and topology of ``spiral`` and the same handling of rsheet_scale and indq. The parameter l of each defaults to the coil's fitted inductance, where the subcircuit is exactly the fitted coil. Any other l scales each element by (l/l_own)**b, with the exponents b of the laws in ``cells/spiral_fit.spice``, so that ``make tune`` can move a coil by a few percent. ``cells/inductor.spice`` includes the table, and each spiral instance of the top level takes its own coil's subcircuit at the coil's fitted l.

A coil matches when its series inductance, Im(-1/Y12)/omega of the EM run, is within 2 % of that of ``spiral`` at the design's l at the working frequency. Lg, Ls and L_D are read at both band centres (0.892 and 2.035 GHz) and must match at the lower one. L1, L2 and L3 are read at 1.25 GHz. The runs now include these three frequencies, 19 points in all, so the match is read at the run's own points. ``make em`` takes the same list, the same meshes and the estimator setting below if the calibration coils are run again.

Sizing
^^^^^^

``caudal_notch/spiral_size.py`` gives the first guess of a coil. It uses the modified Wheeler expression for octagons, L = K1 mu0 n² d_avg / (1 + K2 rho), with K1 = 2.25 and K2 = 3.55 from Table I of Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances" (IEEE JSSC, 1999). The outer and inner diameters are those that inductor2 draws, with its minimum inner diameter and the extra 0.01 um that each turn steps out, so the outline of every run is predicted within 0.05 um. One factor, 0.9624, calibrates the expression. It is the geometric mean of the fitted l over the expression across the four calibration runs, and the calibrated expression then reads from 2.6 % low (one turn) to 2.0 % high (two turns) on them, so the tests hold l to 3 %. The DC resistance is the length of each turn's centre line times TopMetal2's sheet resistance over the width. The sheet resistance is 11.0 mohm/sq, the typical RPSQ of TopMetal2 in the kit's interconnect technology file for extraction, which is also the EM stack-up's (30.3 MS/m, 3 um). Leads and the TopMetal1 underpasses are not counted, so R_dc reads up to 15 % low on the 2-turn coils and within 8 % on the others, and the tests allow 15 %. ``size()`` searches track widths of 4 to 20 um and 1 to 12 turns at 2.1 um spacing for the least R_dc within an outer diameter of 260 um. A missing or garbled input raises ``SizeError``.

The first try of each coil asked ``size()`` for a corrected l. The nearest calibration run's fitted elements, scaled by the laws' exponents, give the l at which its series inductance meets the target at the working frequency (for Lg and Ls, the middle of the two band centres). That l was divided by the run's own ratio of fitted l to the sizing function.

Runs
^^^^

L_D was run as before. From Lg on, Palace's error estimator was switched off (``EstimatorMaxIts`` 0, ``run_spiral.py --no-estimator``), because it only steers mesh refinement, which is off, and it took half of each solve (626 of 1224 s on the 8-turn calibration coil). The one-turn calibration coil run again without it gave S-parameters equal to the first run's within 3e-11 at all 16 points, in 395 s against 665 s. During these runs other work held four of the eight cores, so the wall times are longer than those above for the same size. Coils of four turns or more are meshed at 3 um, the rest at 2 um, and the tetrahedra are Palace's count.

Each coil matched at its first try, so every coil's model is that try. The runs below were made on 24 December 2026, one at a time on 6 ranks, in the order L_D, Lg, L1, L2, L3, Ls. L is the series inductance of the EM run against that of ``spiral`` at the design's l.

.. list-table::
   :header-rows: 1

   * - Coil, try
     - w, s, d, turns
     - TopMetal2 outline
     - Mesh
     - Wall time
     - Peak memory
     - L at the working frequency
   * - L_D, 1
     - 6 um, 2.1 um, 113 um, 9
     - 254.8 x 254.8 um
     - 3 um, 157k tetrahedra
     - 35.9 min
     - 16.5 GB
     - 18.611 nH against 18.335 nH (+1.5 %) at 0.892 GHz, 32.555 against 29.411 nH (+10.7 %) at 2.035 GHz
   * - Lg, 1
     - 10 um, 2.1 um, 159.4 um, 4
     - 252.1 x 252.1 um
     - 3 um, 114k tetrahedra
     - 9.8 min
     - 11.2 GB
     - 4.738 against 4.709 nH (+0.6 %) at 0.892 GHz, 4.852 against 4.856 nH (-0.1 %) at 2.035 GHz
   * - L1, 1
     - 8 um, 2.1 um, 128.2 um, 4
     - 204.9 x 204.9 um
     - 3 um, 93k tetrahedra
     - 7.1 min
     - 9.3 GB
     - 3.829 against 3.780 nH (+1.3 %) at 1.25 GHz
   * - L2, 1
     - 11 um, 2.1 um, 173.5 um, 3
     - 247.9 x 247.9 um
     - 2 um, 165k tetrahedra
     - 15.0 min
     - 16.1 GB
     - 2.967 against 2.992 nH (-0.9 %) at 1.25 GHz
   * - L3, 1
     - 18 um, 2.1 um, 183.1 um, 2
     - 259.3 x 259.3 um
     - 2 um, 176k tetrahedra
     - 16.0 min
     - 17.0 GB
     - 1.376 against 1.393 nH (-1.3 %) at 1.25 GHz
   * - Ls, 1
     - 16 um, 2.1 um, 225.2 um, 1
     - 257.2 x 288.2 um (TopMetal2 leads included)
     - 2 um, 108k tetrahedra
     - 58.4 min, of which about 50 min stopped
     - 10.2 GB
     - 0.532 against 0.536 nH (-0.8 %) at 0.892 GHz, 0.524 against 0.524 nH (+0.1 %) at 2.035 GHz

The Palace processes of the Ls run were stopped from 17:47 to about 18:37 UTC while a CI run had the machine, and its wall time holds that pause. L_D ran with the error estimator, the others without it. L_D's series branch resonates near 2.85 GHz, so at 2.035 GHz it reads 10.7 % above the scaled model, whose bridging capacitance is smaller (157 fF at 17.5 nH against the coil's 174 fF). L_D matches at the low band centre only. Its self-resonance with one end grounded is 2.76 GHz, against 2.75 GHz for the scaled model at 17.5 nH. The sizing function's l was within 2.2 % of every fitted l (L_D 2.1 % low, L2 2.2 % high), and its R_dc within 7.4 %, except L3 (2 turns, 14.8 % low).

The table below is that of the design review and the datasheet, as ``make spiral-coils`` prints it. L is the series inductance at the working frequency. Q and the self-resonance are those with one end grounded, from 1/Y11 of the EM run. Where the self-resonance lies above the run's 6 GHz, the coil's own pi model gives it in parentheses. R_dc is that of the coil's model with TopMetal2 at 7.5, 11.0 (the stack-up's) and 14.5 mohm/sq, leads included.

.. list-table::
   :header-rows: 1

   * - Coil (design l)
     - w, s, d, turns
     - Outline
     - L at the working frequency
     - Q at 0.9 / 2 GHz
     - SRF
     - R_dc at 7.5 / 11.0 / 14.5 mohm/sq
   * - Lg (4.85 nH)
     - 10 um, 2.1 um, 159.4 um, 4
     - 252 x 252 um
     - 4.738 / 4.852 nH at 0.892 / 2.035 GHz
     - 6.49 / 10.23
     - above 6 GHz (7.1 GHz)
     - 2.111 / 3.095 / 4.080 ohm
   * - Ls (0.55 nH)
     - 16 um, 2.1 um, 225.2 um, 1
     - 257 x 288 um
     - 0.532 / 0.524 nH at 0.892 / 2.035 GHz
     - 4.81 / 9.45
     - above 6 GHz (35.1 GHz)
     - 0.378 / 0.555 / 0.732 ohm
   * - L_D (17.5 nH)
     - 6 um, 2.1 um, 113 um, 9
     - 255 x 255 um
     - 18.61 / 32.56 nH at 0.892 / 2.035 GHz
     - 6.29 / 3.44
     - 2.76 GHz
     - 6.731 / 9.873 / 13.014 ohm
   * - L1 (3.9 nH)
     - 8 um, 2.1 um, 128.2 um, 4
     - 205 x 205 um
     - 3.829 nH at 1.25 GHz
     - 5.36 / 9.24
     - above 6 GHz (9.0 GHz)
     - 2.217 / 3.251 / 4.285 ohm
   * - L2 (3.1 nH)
     - 11 um, 2.1 um, 173.5 um, 3
     - 248 x 248 um
     - 2.967 nH at 1.25 GHz
     - 5.96 / 10.65
     - above 6 GHz (10.8 GHz)
     - 1.542 / 2.262 / 2.982 ohm
   * - L3 (1.45 nH)
     - 18 um, 2.1 um, 183.1 um, 2
     - 259 x 259 um
     - 1.376 nH at 1.25 GHz
     - 5.84 / 10.87
     - above 6 GHz (16.4 GHz)
     - 0.717 / 1.052 / 1.387 ohm

Each coil's own pi model follows its EM run within 0.4 % at its working frequencies, except L_D at 2.035 GHz (1.2 % low), with rms fit errors of at most 0.7 % on the series branch and 1.0 % on the terminal branches. Every Q at 0.9 GHz is below the specification's 8, as for the scaled model.

RF tracks
---------

The RF tracks of the drawn core run on TopMetal1 and TopMetal2, and ``make layout`` prints the resistance of each with ``layout/tracks.py``, since the capacitance-only extraction holds none of it. The layout script logs every part of a track (wire segments, via boxes, and the gate heads of the fingers), and the script counts the cuts of each via box in the GDS that Magic wrote. A part is weighted by the square of the share of the track's current that it carries. A bus segment past the first of four columns thus counts 9/16, and a gate bar fed from both ends counts a twelfth of its resistance. The sum is the resistance that dissipates the track's power. Thin metal that lies in parallel with a top-metal part is not counted.

The sheet and cut resistances are those of the SG13G2 Process Specification (sections 2.7, 2.13 and 2.14), which Magic's extraction deck in the kit repeats:

.. list-table::
   :header-rows: 1

   * - Layer
     - Nominal
     - Highest
   * - TopMetal2
     - 11 mohm/sq
     - 14.5 mohm/sq
   * - TopMetal1
     - 18 mohm/sq
     - 21 mohm/sq
   * - Metal2 to Metal5
     - 88 mohm/sq
     - 103 mohm/sq
   * - Metal1
     - 110 mohm/sq
     - 135 mohm/sq
   * - salicided GatPoly
     - 7.0 ohm/sq
     - 7.8 ohm/sq
   * - TopVia2, TopVia1
     - 1.1, 2.2 ohm
     - 2.2, 4 ohm
   * - Via1 to Via4, Cont on GatPoly
     - 9, 15 ohm
     - 20, 20 ohm

The table below is the one that ``make layout`` printed on 98c6c50, with the 90 µm output DC blocks. The two halves of the input block are drawn as mirror images (``doc/failures.rst``, output imbalance moved by tracks that are not mirror images). Each track runs from its device or capacitor to the core's pin. Length sums the logged wires, width is the least of them and squares are weighted like the resistance. The M1 gate bus runs from the gate stacks through the risers and the gate bars to the contact, via1 and poly of each finger. The M2 gate bus includes the centre feed from the c_vcas stack, which is not an RF track of the core and stays on Metal3.

.. list-table::
   :header-rows: 1

   * - Track
     - Side
     - Layers
     - Length (µm)
     - Width (µm)
     - Squares
     - Cuts
     - Nominal (ohm)
     - Highest (ohm)
   * - rfin
     - n
     - TopMetal1
     - 7.8
     - 18.00
     - 0.43
     - 0
     - 0.008
     - 0.009
   * - rfin
     - p
     - TopMetal1
     - 7.8
     - 18.00
     - 0.43
     - 0
     - 0.008
     - 0.009
   * - in
     - n
     - Metal5
     - 7.6
     - 16.40
     - 0.46
     - 0
     - 0.041
     - 0.048
   * - in
     - p
     - Metal5
     - 7.6
     - 16.40
     - 0.46
     - 0
     - 0.041
     - 0.048
   * - g
     - n
     - Via4, TopVia1, TopVia2, TopMetal2
     - 331.4
     - 10.00
     - 13.90
     - 2792
     - 0.170
     - 0.236
   * - g
     - p
     - Via4, TopVia1, TopVia2, TopMetal2
     - 331.4
     - 10.00
     - 13.90
     - 2792
     - 0.170
     - 0.236
   * - M1 gate bus
     - n
     - Metal2, Via2, Via3, Metal3, Metal4, Cont, Via1, GatPoly
     - 480.1
     - 1.92
     - 2.44
     - 4760
     - 0.272
     - 0.382
   * - M1 gate bus
     - p
     - Metal2, Via2, Via3, Metal3, Metal4, Cont, Via1, GatPoly
     - 480.1
     - 1.92
     - 2.44
     - 4760
     - 0.272
     - 0.382
   * - s
     - n
     - Via2, Metal3, Via3, Via4, TopVia1, TopVia2, TopMetal2
     - 364.6
     - 10.00
     - 13.96
     - 9812
     - 0.190
     - 0.274
   * - s
     - p
     - Via2, Metal3, Via3, Via4, TopVia1, TopVia2, TopMetal2
     - 364.6
     - 10.00
     - 13.96
     - 9812
     - 0.190
     - 0.274
   * - x
     - n
     - Via3, Via4, TopVia1, TopVia2, TopMetal2, TopMetal1
     - 524.0
     - 11.00
     - 32.32
     - 12633
     - 0.272
     - 0.356
   * - x
     - p
     - Via3, Via4, TopVia1, TopVia2, TopMetal2, TopMetal1
     - 524.0
     - 11.00
     - 32.32
     - 12633
     - 0.272
     - 0.356
   * - a
     - n
     - TopMetal1, TopMetal2
     - 181.5
     - 6.00
     - 24.89
     - 0
     - 0.196
     - 0.242
   * - a
     - p
     - TopMetal1, TopMetal2
     - 181.5
     - 6.00
     - 24.89
     - 0
     - 0.196
     - 0.242
   * - b
     - n
     - TopMetal1, TopVia1, Metal5, TopMetal2
     - 274.4
     - 8.00
     - 27.59
     - 693
     - 0.286
     - 0.351
   * - b
     - p
     - TopMetal1, TopVia1, Metal5, TopMetal2
     - 274.4
     - 8.00
     - 27.59
     - 693
     - 0.286
     - 0.351
   * - d
     - n
     - Via2, Metal3, Via3, Via4, TopVia1, TopVia2, TopMetal2, TopMetal1
     - 364.6
     - 11.00
     - 12.92
     - 5836
     - 0.256
     - 0.408
   * - d
     - p
     - Via2, Metal3, Via3, Via4, TopVia1, TopVia2, TopMetal2, TopMetal1
     - 364.6
     - 11.00
     - 12.92
     - 5836
     - 0.256
     - 0.408
   * - t1
     - n
     - TopMetal1
     - 22.2
     - 33.10
     - 0.67
     - 0
     - 0.012
     - 0.014
   * - t1
     - p
     - TopMetal1
     - 22.2
     - 33.10
     - 0.67
     - 0
     - 0.012
     - 0.014
   * - t2
     - n
     - TopMetal1, TopVia1
     - 36.0
     - 16.50
     - 2.00
     - 72
     - 0.067
     - 0.098
   * - t2
     - p
     - TopMetal1, TopVia1
     - 36.0
     - 16.50
     - 2.00
     - 72
     - 0.067
     - 0.098
   * - rfout
     - n
     - TopMetal1, TopVia1, Metal5
     - 7.0
     - 93.30
     - 0.08
     - 1980
     - 0.005
     - 0.006
   * - rfout
     - p
     - TopMetal1, TopVia1, Metal5
     - 7.0
     - 93.30
     - 0.08
     - 1980
     - 0.005
     - 0.006
   * - M2 gate bus and vcas feed
     - pn
     - Metal3, Via2, Via3, Via4, TopVia1, Metal2, Cont, Via1, GatPoly
     - 502.6
     - 1.72
     - 98.48
     - 629
     - 9.851
     - 12.638

The input loop (rfin, in, g, the M1 gate bus and s) sums to 0.681 ohm nominal and 0.949 ohm at the highest sheet resistance on each side. Of the 1.2 ohm aim for the loop with the wiring to Lg and Ls, the core thus takes 0.949 ohm, which leaves 0.25 ohm for that wiring. The contact, via1 and poly head of each M1 finger alone give 0.19 ohm of it. Every track is below 0.5 ohm at the highest sheet resistance, d by 92 mohm. The M2 gate bus is 12.6 ohm at the highest, 8.8 ohm of it in the 2 µm Metal3 feed up the centre line, which the f straps and the buses leave no room to widen.

The core is 699.2 by 656.4 µm and holds 117,353 µm² of MIM. The 90 µm output DC blocks of 98c6c50 made each output column 12 µm wider and 24 µm taller. Before them the core was 675.2 by 632.4 µm with 109,289 µm² of MIM, and before the redraw for the top-metal tracks 612.4 by 559.4 µm. The input block is 68.8 µm taller for its 5 µm bus spacing (TM2.bR), and the channel beside it 31.4 µm wider for the topmetal columns of a, b and x. Every pin stays on its edge. s, g, d, in, rfin, t1, t2 and rfout moved along the side edges, g now below s, a, b and x along the top edge, and the vss pins and cs outward with the decoupling arrays. The RF pins are now on TopMetal2 (s, g, d, x, a, b), TopMetal1 (rfin, t1, t2, rfout) and Metal5 (in, the bottom plate of C_in).

``signoff run signoff/lna_core.toml`` on that commit ended SIGNOFF PASS (DRC, LVS, extraction, the notch row and the m3_finger fault). Against the same run on a clean copy of the previous layout (2fbb5f9), the notch depth is 11.09, 8.41, 8.67 and 8.28 dB at typical, slow_cold, slow_hot and fast_cold (11.08, 8.43, 8.85 and 8.24 dB before), S21 over 1.57 to 2.5 GHz is 11.29, 11.84, 9.95 and 10.15 dB (11.61, 12.16, 10.29 and 10.18 dB), and S11 over 1.57 to 2.5 GHz is -8.47, -8.36, -8.05 and -9.25 dB (-10.24, -10.11, -9.69 and -11.25 dB). The cause is capacitance. The extraction reads 338 and 351 fF of wiring on g_p and g_n against 251 and 253 fF, 183 fF of it to vss on g_p against 90 fF, and x_p, d_n, a_p and b_p gain 70, 45, 13 and 37 fF, while s_p loses 149 fF with its lane. The extraction still holds no resistance, so the sign-off shows the cost of the tracks and not their gain.

``signoff/caudal_notch.toml`` was not run on this layout. Its sparams bench was run at slow_hot alone (``signoff sim signoff/caudal_notch.toml sparams --corner slow_hot --at notch=0,1``), and every row held there in its own notch state, with less margin than in the CI run of 4f90e9f:

.. list-table::
   :header-rows: 1

   * - Row at slow_hot
     - This layout
     - CI run of 4f90e9f
   * - S21, least over 824 to 960 MHz, with en low
     - 9.033 dB
     - 9.107 dB
   * - S21, least over 824 to 960 MHz, 14.5 mohm per square
     - 9.081 dB
     - 9.118 dB
   * - S21, least over 1.57 to 2.5 GHz
     - 9.947 dB
     - 10.29 dB
   * - S21, least over 1.57 to 2.5 GHz, with en low
     - 9.657 dB
     - 9.989 dB
   * - S11, greatest over 1.57 to 2.5 GHz
     - -8.047 dB
     - -9.69 dB
   * - notch depth
     - 8.668 dB
     - 8.852 dB

The other corners, the noise rows and the rest of the benches were not run.

Wire loads and floorplan
------------------------

``make floorplan`` (``caudal_notch/floorplan.py``) places the twelve drawn coils around the core with a 30 µm keep-out round each, so that neighbouring outlines are 60 µm apart, and writes ``cells/wire_loads.spice``. ``make check`` writes the same file again from the drawn core and fails when the committed one differs. Each coil's two terminals are taken at the middle of its edge that faces the core, and each wire runs on TopMetal2 as a Manhattan path to its pin. The top cell carries every core track of the table above at the pin where it ends (``track``, whose capacitance is in the extraction) and every wire to a coil (``wire``, with half of its capacitance at each end). A track takes its nominal resistance at rsheet_scale 1 and its highest at 1.318, geometric between, and a wire scales its resistance with rsheet_scale. M1's gate bus is in series with the g track. M2's gate bus is not carried, because it lies between the cascode gates and their decoupling capacitor inside the core and reaches no pin. The rfin and rfout tracks are carried at the ports.

The side column holds Lg, Ls, L_D and L3 from the bottom up, with Ls level with the middle of its s and cs pins, since its wires are M1's degeneration, and L_D above it, since capacitance on d pulls the drain load's resonance down. The column rises past the core's top corner, which leaves room for one coil beside the centre line, so L2 sits above the core and L1 above L2. The p side is given below, and the n side is its mirror image.

.. list-table::
   :header-rows: 1

   * - Coil
     - Outline (µm)
     - Place (lower left, µm)
     - Wire
     - Length (µm)
     - Width (µm)
     - Nominal (mohm)
     - Capacitance (fF)
   * - Lg
     - 252.1 x 252.1
     - -661.7, -261.0
     - in, g
     - 408, 429
     - 15
     - 299, 315
     - 45.2, 47.6
   * - Ls
     - 257.2 x 288.2
     - -666.8, 51.1
     - s, cs
     - 129, 129
     - 40
     - 36, 36
     - 24.7, 24.7
   * - L_D
     - 254.8 x 254.8
     - -664.4, 399.3
     - d, vdd
     - 257, 906
     - 10, 40
     - 283, 249
     - 24.4, 173.7
   * - L3
     - 259.3 x 259.3
     - -668.9, 714.1
     - t1, t2
     - 438, 386
     - 40
     - 120, 106
     - 83.9, 73.9
   * - L2
     - 247.9 x 247.9
     - -277.9, 716.4
     - x, a
     - 91, 63
     - 40
     - 25, 17
     - 17.5, 12.2
   * - L1
     - 204.9 x 204.9
     - -234.9, 1024.3
     - a, b
     - 393, 405
     - 40
     - 108, 111
     - 75.3, 77.6

The IP's bounding box is 1398 by 1550 µm, 2.167 mm², against the 1.0 mm² aim. The core takes 0.459 mm² and the twelve coil outlines 0.747 mm². The rest is keep-out and the coils' column and rows, which reach 603 µm above the core and 291 µm below it. Sharing coils would save one outline and its keep-out for each pair: a centre-tapped Ls with cs at the tap, a centre-tapped L_D with vdd at the tap, and one tapped L1 and L2 coil on each side, about 0.1 mm² each. Even with all of them the IP would stay above 1.5 mm², so the aim would need coils stacked inside one another's outline or over the core, with an EM run of each pair for its coupling. None of this has been drawn or run.

The input loop's wiring to Lg and Ls adds 0.686 ohm nominal and 0.904 ohm at 14.5 mohm per square to the core's 0.681 and 0.949 ohm, so the loop is 1.85 ohm at the highest sheet resistance against the 1.2 ohm aim. Wider wires to Lg lower it at the cost of more capacitance on in and g. With 30 µm wires the input's loads took 0.25 dB of the upper band at slow_hot (``doc/failures.rst``, the second attempt on the wire loads), and 15 µm was kept.

Gate resistance in the noise figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise rows of the sign-off rest on the extracted core, where M1 is 240 single-finger devices a side (8 instances of 30 fingers, w 5 µm each, counted in the extracted netlist of the lna_core run). The kit's RF model adds its gate resistance once per device. An ngspice deck of kit devices alone, run once at typical on 24 December 2026 and not committed, held one 30-finger device (w 150 µm, rfmode=1, 0.5 V gate, 0.6 V drain) beside 30 single-finger devices of w 5 µm in parallel, each gate driven by an AC source. Re(1/Y11) read 42.2 ohm for the one device and 3.27 ohm for the thirty, flat from 0.9 to 2 GHz. M1's gate on one side thus carries 0.41 ohm from the model in the extraction, where the schematic would carry 5.3 ohm. The drawn gate bus from the g track to each finger's contact, via1 and poly head (0.272 ohm nominal, 0.382 ohm highest) and the g track (0.170 and 0.236 ohm) are carried as wire loads in the top cell, so the input loop's drawn resistance is in every noise row.

Retune with the wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the wire loads in, ``python3 -m caudal_notch.tune --vary l_1 l_2 l_3 l_d --within 2 --without-noise --without-ends --evaluations 14 --cores 8`` ran on the extracted core of ba052b8, each trial about 50 s on 8 cores. ``--within 2`` keeps each coil within 2 % of its start, so that the drawn coils still match without new EM runs. The least margin against the search's aims rose from -0.862 dB (S11 over 824 to 960 MHz at slow_hot against -9 dB) to -0.767 dB at the fourteenth trial, with L1 3.982 nH, L2 3.081 nH, L3 1.450 nH and L_D 17.935 nH. The notch depth at slow_cold and fast_cold stayed 0.55 to 0.57 dB short of its 8 dB aim. Nearly all of the gain came from L_D, whose series inductance at 892 MHz would then be 3.6 % above its EM run, outside the 2 % match, and L1, L2 and L3 moved by 0.5, 0.7 and 1.1 %. The start values were kept, since the best trial gained 0.1 dB of margin on aims that are not rows and would need a new L_D.
