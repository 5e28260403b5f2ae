Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. A second review of the plan followed, also by reading alone, and its cases (C1 to C4 below) were each run once against the first-cut schematic. A third review read the first-cut netlists and benches and ran single benches at single corners (D1 to D13 below) before the core was drawn. A fourth review ran the specification's six make targets in their order on a fresh clone of the signed-off design with an empty HOME, as a new user would (U1 to U7 below), and a later trial of the same targets in the same way found U8 to U13. Each row names the failing case, its severity, the fix, and the bench, row or test that covers it. Rows of the sign-off configuration are named as they stand in ``signoff/caudal_notch.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single Q = 8 tank at the cascode node leaves 3 to 4.5 dB of notch at fast_cold once the Rf loop compresses it and the MIM spread detunes it.
     - serious
     - The notch is budgeted closed-loop. A second trap L3 ∥ C3 sits in series with each output, outside the loop, shorted by S3 when the notch is off.
     - sparams ``notch`` at every corner; the crossing at ss, 1.08 V, -20 C with bcs passives, recorded in ``doc/runs.rst``.
   * - R2
     - With L_D at most 10 nH the least S21 over both bands is 7.8 dB with S11 at -10 dB and NF at 4 dB.
     - serious
     - L_D is 25 nH and M1 takes 6 mA a side.
     - sparams ``s21_low`` and ``s21_high`` at every corner, noise ``nf_low`` and ``nf_high`` at every corner.
   * - R3
     - Equations 4 and 5 of the published design have no follower, no Rf and no losses, so a model built on them misses the transistors by 5 to 11 dB.
     - serious
     - The model's S21 is a nodal solve of the whole half circuit from elements measured on the extracted core, with equations 4 and 5 printed beside it.
     - model ``model_s21`` (at most 1 dB) at every corner; ``tests/test_half_circuit.py`` reduces the solve to equation 4.
   * - R4
     - With its channel at the cascode DC level, S has too little gate drive at slow_cold and the notch loses 2 to 3 dB.
     - serious
     - S sits behind the DC blocks C_b with its channel returned to vss through rppd, so its gate drive is the whole supply. S3 is held the same way.
     - switch ``ron_s`` and ``ron_s3`` (at most 4 ohm) at every corner.
   * - R5
     - At slow_cold vcas comes to 1.03 to 1.08 V, so the lna_bias leg that makes it is in triode.
     - serious
     - x sits near 0.25 V and vcas near vdd - 150 mV, with M1 at gm/Id near 13.
     - op ``headroom`` (at least 50 mV over M1 to M4 and lna_bias) at every corner, and the sweep from 1.0 to 1.32 V at slow_cold (``make vdd-sweep``) recorded in ``doc/runs.rst``.
   * - R6
     - With M1 at 60/0.13 µm the 3 sigma gain imbalance is 0.30 dB, the limit itself.
     - serious
     - M1 is 600/0.13 µm (78 µm² of gate) a side in four instances, drawn in one row with the other half and mirrored about its centre line. R_D and Rf each have more than 20 µm² of rppd, and each half's are drawn interleaved on its own side.
     - mc ``gain_imbalance`` and ``phase_imbalance`` with 50 samples, and the 200-sample run ``make mc SEED=3`` recorded in ``doc/runs.rst``.
   * - R7
     - Equation 11 as printed lacks a factor Rf in its M1 term.
     - minor
     - The model implements equation 10 and equation 11 with the factor restored, and takes its NF from equation 10.
     - ``tests/test_model.py``: equation 10 in its 1 + Rf/Rs limit, both equations at the paper's design values against a hand calculation, and equation 11 against equation 10 where their conditions hold; the paper's printed 2.23 and 2.3 dB stay an expected failure there.
   * - R8
     - A noise run with noisy 50 ohm loads reads NF 0.2 dB high.
     - minor
     - The noise bench drives from a noiseless 100 ohm source with noiseless loads and refers NF to 290 K.
     - ``tests/test_measure.py``: a matched 6 dB pad through the same method reads 6.00 dB.
   * - R9
     - The crossing of passives against transistors held the transistors at typical.
     - minor
     - The crossings add ss at 1.08 V and -20 C with bcs passives, and ff at 1.32 V and 85 C with wcs.
     - The crossings of ``make crossings``, recorded in ``doc/runs.rst``.
   * - R10
     - A plain diode replica of M1 runs M1 25 to 30 % low.
     - minor
     - vg1 comes from a replica of M1 with an M2 replica above it at vcas and an rppd source resistance, fed by iref itself (see D3).
     - op ``m1_current`` (6 mA within 10 %) at every corner.
   * - C1
     - rfout was not DC-blocked from the S3 channel, so a mixer that biases its inputs at 0.6 V leaves S3 nearly off with the notch disabled.
     - serious
     - A cap_cmim DC block sits between the trap and each rfout pin, with the 0 V return on the trap side.
     - sparams ``notch_off_biased``: notch depth at most 1 dB with en low and the outputs held at vdd/2.
   * - C2
     - On-chip vss had no bond wire, so the common-mode loop through the ground bond was never simulated.
     - serious
     - Every bench feeds vss and vdd through 1 nH bond wires, with sources and loads on board ground. Run with them, the first cut had a common-mode K below zero near 0.9 and 3 GHz. A damped decoupling branch and a 2 nH common-mode degeneration inductor L_cm between cs and L_pkg were added.
     - sparams ``stability_cm`` with the notch on and off, at every corner.
   * - C3
     - No row showed that the notch switches off.
     - serious
     - None needed in the circuit.
     - sparams ``notch_off``: notch depth at most 1 dB with en low, at every corner.
   * - C4
     - The inductor model's Q falls to 2.3 at 10 GHz, which flatters the stability rows.
     - minor
     - The stability rows are repeated with inductor losses that keep Q at 8 or more from 2.5 to 10 GHz (bench parameter ``indq = 1``).
     - sparams ``stability_high_q`` and ``stability_cm_high_q`` with the notch on and off, at every corner.
   * - D1
     - Every MOS ran on the kit's low-frequency model (rfmode=0), with no gate or substrate resistance. With rfmode=1 on the schematic, NF over 1.57 to 2.5 GHz read 5.39 dB at typical, largely from the per-instance gate offset that the extraction divides by the finger count.
     - serious
     - M1 and M2 carry rfmode=1, so the extracted core is simulated finger by finger with the kit's RF model on those fingers. M3, M4 and the switches stay on rfmode=0.
     - noise ``nf_low`` and ``nf_high`` at every corner on the extracted core; the noise contributions in ``doc/runs.rst``.
   * - D2
     - The S21 minimum lay at 1.16 to 1.28 GHz over the corners, so the depth at 1.25 GHz was 6.65 dB at slow_cold before any wiring capacitance.
     - serious
     - The lumped inductors are set by a search that maximises the least margin over the four corners, depth at 1.25 GHz included, which staggers the tank and the trap. The frequency of the minimum is printed by the sparams bench (``notch_minimum_ghz``).
     - sparams ``notch`` at every corner on the extracted core, and the row of ``signoff/lna_core.toml``.
   * - D3
     - At ss, 1.08 V, -20 C with bcs passives M1 took 5.16 mA, and at ff, 1.32 V, 85 C with wcs 7.34 mA. The NMOS and PMOS mirrors between iref and the replica lost current at low drain voltage, and the replica's rsil source resistor followed the corner and temperature.
     - serious
     - iref feeds the replica stack directly and splits evenly with a diode-connected copy of M1 that sinks the level-shift current, so no mirror sits between iref and M1. The source resistors are rppd, which drifts little with temperature. The PMOS mirror for vcas and vsink is fed by a cascoded copy of the replica stack, so the vcas leg's current no longer follows the mirror's drain voltage, and a current comparator starts it.
     - op ``m1_current`` and ``headroom`` at every corner; the op bench at the crossings in ``doc/runs.rst``, where every crossing keeps at least 50.9 mV and M1 stays within 8 % of 6 mA.
   * - D4
     - The least differential K (1.41 at 0.5 GHz) lay where the inductor model's Q is 6, so its loss held K up.
     - moderate
     - A third loss case (bench parameter ``indq = 2``) keeps Q at 7.2 or more from 0.1 to 0.9 GHz.
     - sparams ``stability_low_band_q`` and ``stability_cm_low_band_q``, notch on and off, at every corner.
   * - D5
     - The replica loop drives two gate feeds (then 4.7 kohm, now 2.4 kohm) into the gate network and its stability was never shown.
     - moderate
     - A loop bench steps iref by 10 % after power-up.
     - loop ``bias_loop_overshoot`` (at most 10 %) and ``bias_loop_settling`` (at most 500 ns) at every corner.
   * - D6
     - en was never toggled while signal was present.
     - moderate
     - An enable bench drops en during the tones and raises it again.
     - enable ``enable_rejection_on``, ``enable_rejection_off``, ``enable_rejection_again``, ``enable_settling_fall`` and ``enable_settling_rise`` at every corner.
   * - D7
     - Magic's cap_cmim generator stops at 30 um a side, and the first cut held 167,100 um2 of MIM, 96 % of the recommended whole-chip MIM area (MIM.gR).
     - serious for layout
     - Every MIM above 30 um is an array of units with strapped plates. C_b fell from 30 to 10 pF and C_fb from 9.6 to 3.75 pF, and the decoupling from 53 to 29 pF, with the inductors retuned. The core's MIM area is printed by the layout step.
     - ``signoff/lna_core.toml`` DRC and LVS; the MIM area in the README.
   * - D8
     - The passive values came from a search that was not in the repository.
     - minor
     - The inductor search is ``caudal_notch/tune.py`` (``make tune``), with its objective in its first lines.
     - its last run in ``doc/runs.rst``.
   * - D9
     - Reasons were missing beside some sizes, and op printed only the least saturation margin.
     - minor
     - Reasons stand beside C_in, C_fb, C_out, S3, the decoupling and the returns. op prints the margin of M1, M2, M3, M4 and lna_bias as figures of their own.
     - op ``margin_m1_mv`` to ``margin_bias_mv``, read at every corner.
   * - D10
     - An extracted core has one device per finger, and the function deck forced 20 ps steps through 1.5 us of power-up, about 35 minutes a run.
     - serious
     - The transient benches let the step grow until the tones, the tones start at 0.8 us and en rises at 0.5 us, and every bench but noise solves with klu. The gate feeds are 2.4 kohm, and a current comparator holds pull-ups on vcas and vg1 until the bias mirror carries about half of its current. On the extracted core M1 stays within 2 % of its current from 473 ns after the supply ramp at slow_cold, inside 0.5 us by a small margin.
     - op ``bias_startup`` (at most 500 ns to 2 %) at every corner; the extracted run times and the power-up in ``doc/runs.rst``; CI time.
   * - D11
     - lna_bias, which stays a schematic, had no estimated wire loads.
     - minor
     - Its nets carry cparasitic loads.
     - reading of ``cells/lna_bias.spice``.
   * - D12
     - With the layout key, faults that patch cells/*.spice no longer reach the simulation.
     - serious
     - Circuit faults in the core patch the layout scripts and the schematic together and rebuild with ``make layout``. The dropped M3 finger is a fault of ``signoff/lna_core.toml`` that fails LVS.
     - the faults check of both configurations.
   * - D13
     - op read device internals, which the extraction renumbers.
     - serious
     - op reads branch currents of the lumped inductors and the core's net voltages, and takes saturation margins from one-finger kit devices driven to the core's terminal voltages. Ron of S and S3 comes from an AC bench with the tank and trap inductors opened.
     - op rows and switch ``ron_s`` and ``ron_s3`` at every corner on the extracted core.
   * - U1
     - On a fresh clone ``make sparams``, ``make noise`` and ``make mc`` stopped within two seconds, because no target built the GDS that the benches simulate, and ``make mc`` reported 200 of 200 runs failed.
     - serious
     - Every bench target depends on ``build/layout/lna_core_mended.gds``, which is drawn again when a layout script or cell is newer.
     - the six targets in order on a fresh clone, recorded in ``doc/runs.rst``.
   * - U2
     - ``make datasheet`` and ``make touchstone`` failed on a fresh clone for want of a sign-off run.
     - moderate
     - Both depend on ``build/signoff/NAME.revision``, which the sign-off run of each configuration writes when it ends with exit 0, and which is made again when missing or older than the sources. The run prints its expected time on 8 cores first and its progress each minute.
     - the six targets in order on a fresh clone, recorded in ``doc/runs.rst``.
   * - U3
     - ``make sparams CORNER=slow TEMP=85 NOTCH=on`` forced notch=1 on every row of the bench, judged notch_off and notch_off_biased with the notch on and exited 2 on a design that signs off. The lossy-inductor stability runs were printed unexplained beside the design's figures.
     - moderate
     - A bench target runs one state, with the notch as NOTCH names it and every other deck parameter at its default, prints that run's figures with units, judges no row and exits 0 when every run gave its figures. A run that printed no figures, a row that was not measured and a line it cannot read fail it. The README explains indq and biased.
     - ``tests/test_targets.py`` (reading signoff sim's output, refusals); ``make sparams CORNER=slow TEMP=85 NOTCH=on`` in ``doc/runs.rst``.
   * - U4
     - ``make mc SEED=-1`` started the 200-sample run and emptied the earlier results, ``CORNER=fast TEMP=85`` ran ff at 85 C under the name fast_cold, ``CORNER=slow`` alone became slow_cold without a word, ``TEMP=1e3`` was accepted and ``TEMP=abc`` failed without naming TEMP.
     - moderate
     - The Makefile checks CORNER, TEMP, NOTCH and SEED before any target runs (``caudal_notch/targets.py``) and refuses a bad value with a message that names the argument and its allowed values. A TEMP of no sign-off corner runs a corner named by its process, supply and passives (``signoff/temperature/caudal_notch_temperature.toml``). A default that was taken is printed. A TEMP from the environment is ignored, because it often names a folder. ``make help`` lists the targets, their arguments and times.
     - ``tests/test_targets.py``, through ``make -n`` for the accepted and refused arguments.
   * - U5
     - ``doc/runs.rst`` gave the 200-sample mismatch run as made on the schematics (3 sigma of 0.14 dB and 0.68 degrees), while ``make mc`` runs on the extracted core, and its summary printed a sigma with no unit.
     - minor
     - ``make mc SEED=3`` was run again on the extracted core and recorded, and the target prints each figure's sigma, 3 sigma and least and greatest sample over the run, with its unit.
     - ``doc/runs.rst``, mismatch; ``tests/test_targets.py`` for the summary.
   * - U6
     - The README, datasheet and failure notes cited three revisions, the datasheet repeated the row "transient tone gain" with different contents, showed raw keys in another corner order and limits without a unit, and left out the Touchstone files. The layout picture's scale bar had no number, and the failure notes held figures and device names of earlier designs as if current.
     - minor
     - One sign-off run feeds the README and the datasheet, and both name it. The datasheet is filled into a template from one reader of the run's folders, its tables read in words with units in the configuration's corner order, and it names the Touchstone files and their ports. Each failure note names the revision and run that it describes.
     - reading of ``README.md``, ``doc/datasheet.md`` and ``doc/failures.rst``; ``tests/test_datasheet.py``.
   * - U7
     - The Touchstone files named a path under build/ but no process, supply, temperature, passives, notch state or revision. ``make model`` peaked at 6.0 GB, because the block deck kept every vector of the extracted core for each of its 18 AC analyses. The model's networks did not use scikit-rf.
     - minor
     - Each Touchstone header states its corner, notch state, netlist, run and revision. The block deck saves the hold currents alone, and ``make model`` peaks at 0.45 GB. The half circuit's two-port is a scikit-rf network, compared with the transistors' four-port through its mixed-mode conversion.
     - ``tests/test_datasheet.py`` (Touchstone header), ``tests/test_half_circuit.py``; peak memory of the six targets in ``doc/runs.rst``.
   * - U8
     - ``make sparams`` printed the corner but not that lna_core is simulated from its Magic extraction (capacitance only) and lna_bias from its schematic with wire loads. The log that it named says "met on the schematic" for every row and lists notch_off, notch_off_biased and the S22 stretch rows as missed for a run with the notch on.
     - minor
     - Every bench target prints the netlist of each cell, read from the ``cells.spice`` of its runs, and its last line says how the log's row lines read. The README explains them.
     - ``tests/test_targets.py`` (netlists named from the runs, a missing or differing netlist fails); the bench targets at typical in ``doc/runs.rst``.
   * - U9
     - ``make mc`` printed 3 sigma and no mean, the datasheet printed the gain row's figure (-0.1285 dB) under "mean and 3 sigma", and the README called it the 3 sigma of 50 samples. Under signoff's statistic 3sigma the row's figure is the end of the mean ± 3 sigma nearer a limit, here the mean of -0.037 dB less 3 times 0.0305 dB.
     - minor
     - ``make mc`` prints the mean, sigma and 3 sigma from its samples' own figures, checks that sigma against signoff's, and gives each row's two ends and its figure. The datasheet gives the mean ± 3 sigma in the results and the 3 sigma and the row's figure in its mismatch table, and the README gives both, each naming the statistic.
     - ``tests/test_targets.py`` (sample statistics and the row's end from the figures of 4f90e9f), ``tests/test_datasheet.py`` (mismatch rows); ``make mc SEED=3`` in ``doc/runs.rst``.
   * - U10
     - ``make mc NOTCH=off SEED=3`` said "NOTCH not given, so on", ran with the notch on and overwrote the results with the notch on. ``make model NOTCH=off`` and ``make loop SEED=3`` ran as if the argument were not there.
     - moderate
     - The Makefile checks the arguments against every goal before anything runs. The bench targets take CORNER, TEMP and, where their deck has a notch state, NOTCH. mc takes SEED and NOTCH as well and keeps each notch state in a folder of its own, model and two-tone take CORNER and TEMP, noise-parts NOTCH as well, and every other target none. Any other argument is refused with a message that names the arguments the target takes.
     - ``tests/test_targets.py`` through ``make -n``, a refusal for each case; the refusals tried by hand in ``doc/runs.rst``.
   * - U11
     - The README gave no set-up command, and on a system Python that refuses pip (PEP 668) the ``python3 -m pip install`` of ``.ci/run`` failed at once. ``make test`` was in neither ``make help`` nor the README.
     - moderate
     - ``make venv`` makes ``.venv`` from ``requirements.txt`` with the python3 on PATH, every target that runs Python makes it first, and the Makefile and ``.ci/run`` put ``.venv/bin`` first on PATH, which signoff's post commands need. ``make venv-em`` adds ``requirements-em.txt`` for ``make em`` alone, outside CI. ``.ci/run`` installs python3-venv where ensurepip is missing. ``make test`` is in ``make help`` and the README.
     - the set-up steps of ``.ci/run`` on a scratch clone with an empty HOME and Debian's own Python, and a bench target there, in ``doc/runs.rst``.
   * - U12
     - The peak memory of each bench's ngspice process was not recorded, and sparams, with its two sweeps, held about 1 GB.
     - minor
     - The sparams sweep below 3 GHz is cut into pieces of at most 500 points at the same frequencies, each appended to ``sparams.dat`` after the one before, which takes it from 1.08 to 0.65 GB. The sp analysis alone holds about 0.63 GB on the extracted core, so sparams and the model bench's whole-circuit deck stay above the aim of 0.5 GB. The switch and mc benches save only the nets that they read, which takes them from 1.12 and 0.63 GB to 0.16 GB. The peak memory of every bench at typical is recorded.
     - ``doc/runs.rst``, peak memory of the benches, with the sparams figures before and after on one run.
   * - U13
     - The datasheet gave S11 at 0.9 GHz from equation 4 beside the nodal solve with no reason for the gap, printed the notch-off rows with the outputs open and held at vdd/2 as identical with no word why, showed raw keys such as "indq=1 notch=0" in its least-margin column, and named no run for the layout table and picture.
     - minor
     - The datasheet says that equation 4 has neither Rf nor the follower, notes that the notch-off rows agree because the outputs are DC-blocked on chip (and by how much they differ, where they do), gives the bench settings in words, and names the lna_core run beside the layout table and picture.
     - ``tests/test_datasheet.py`` (settings in words, an unknown setting fails, the notch-off note, the mismatch rows); ``doc/datasheet.md`` made again from the sign-off run of 4f90e9f.

Buildable spirals and the notch-off bands
-----------------------------------------

A fifth review read the signed-off netlists, layout and results against open data on SG13G2 spirals (E1 to E5). The plan that answers it, for a pi inductor model, a bias returned to cs, a second tank switch for the notch-off state and RF tracks on the top metals, was then reviewed by reading alone, by a reviewer who had only the specification and the plan, with hand calculation (F1 to F10). The spiral model, S2 and the drain load are built (next section). The bias was not returned to cs, after one trial recorded in ``doc/failures.rst``, and G3 below replaced that fix, so F4 and F6 no longer apply. E5 is built. The RF tracks of E4 and F9 are drawn on the top metals, and their resistance and the wiring to the spirals are wire loads in the top cell (section on the design's coils and the IP's area below).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - L_D is 24.9 nH. By the model with 12 fF per nH at each terminal it resonates at 1.84 GHz with one end grounded, inside the upper band, and S21 over 1.57 to 2.5 GHz falls to 8.06 dB at typical, below the specification's 9 dB.
     - serious
     - Every spiral is a pi model with its own DC resistance, bridging and shunt capacitance and losses, fitted to Palace runs of the kit's inductor2 (``make em``, ``make spiral-fit``). L_D is 17.5 nH, where its fitted self-resonance with one end grounded is 2.75 GHz, and the search weighs every spiral's self-resonance.
     - every locked row on the extracted core with the fitted model; the EM runs and ``make tune`` in ``doc/runs.rst``.
   * - E2
     - M1's current follows the inductors' loss resistance through the replica's fixed 300 ohm: 7.18 mA and 27.0 mW at 0.3 times that resistance, 4.96 mA at twice it.
     - serious
     - M1's sources return through Ls and a ground bond of their own (G3), below 1 ohm, and the replica's source resistor is recentred for it. The spirals' DC resistance is a bench parameter (rsheet_scale) that scales it by TopMetal2's 7.5 and 14.5 mohm per square over the EM stack-up's 11 mohm per square.
     - m1_current_sheet_ends and headroom_sheet_ends at every corner, power_sheet_ends at typical.
   * - E3
     - With en low, S21 over 1.57 to 2.5 GHz is 7.66 dB at typical and 5.45 dB at slow_hot. With S open the tank still resonates through S's off capacitance near 2.85 GHz (datasheet, Figure 1).
     - serious
     - A second switch S2 (750 µm) joins a_p and a_n while en is low, with no DC blocks, and the bands hold 9 dB in both notch states. An rsil of 2.5 ohm on each side of S2 damps the notch-off state near 0.5 GHz, where the halved spiral losses of stability_high_q otherwise left K at 0.907 (``doc/failures.rst``).
     - own rows s21_low_notch_off and s21_high_notch_off at every corner on the extracted core.
   * - E4
     - The extraction is capacitance only, so the M1 gate track (Metal4, 2.5 by 161 um, about 2.6 ohm) is in no simulation, against an NF margin of 0.14 dB at slow_hot.
     - serious
     - RF tracks on the top metals below 0.5 ohm each, printed by the layout step, and the tracks and the wiring to the inductors as wire loads in the top schematic, from ``make floorplan``. R_D was raised to 325 ohm to pay for the gain that the loads take (``doc/failures.rst``, gain lost to the wire loads of the RF tracks).
     - noise rows and every S21 row at every corner with the loads in; ``make check`` fails when ``cells/wire_loads.spice`` is not that of the drawn core.
   * - E5
     - The rppd row of R_D and Rf has no end dummies, so Rf_p takes both outer places.
     - minor
     - A dummy rppd at each end of the row, both ends on vss, in the schematic and the layout (LVS matched).
     - reading of the layout; mc rows.
   * - F1
     - A second switch behind 10 pF DC blocks would resonate with L2 at 0.80 GHz, so only 27 % of M1's current would reach M2 at 824 MHz with the notch off.
     - serious
     - The second switch joins a_p and a_n with no DC blocks, its channel at the cascode node's DC level, and is sized for that gate drive.
     - s21_low_notch_off at every corner.
   * - F2
     - A parallel drain load can never exceed 1/(1/(omega L_D) - omega C) at 824 MHz. At 15 nH with 0.58 pF that is 101 ohm against 142 ohm today, about 9.3 dB of low-band S21 at best, and a lower node capacitance lowers it further.
     - serious
     - The drain load is budgeted before the search, with L_D's shunt capacitance counted as part of the drain tank (near 19 nH with 0.63 pF gives 127 ohm at both band edges), and a second-order load or more transconductance chosen at the start where that budget falls short.
     - s21_low and s21_high at every corner; the search's run in ``doc/runs.rst``.
   * - F3
     - 12 fF per nH gives 45.9 GHz nH with one end grounded, outside the data's 25 to 37 GHz nH; it puts the measured 1.68 nH coil at 27.3 GHz against 20.6 GHz measured.
     - moderate
     - The model keeps 12 fF per nH as asked, and the sparams bench is run once at about 40 fF per nH, outside CI.
     - that run, recorded in ``doc/runs.rst``.
   * - F4
     - The drop that a copy at cs does not see is more than Ls alone once the source track and the wiring to the inductors are counted: 0.3 to 1.8 ohm, which could move M1 by about 0.6 mA.
     - moderate
     - The source path is drawn at about 0.1 ohm a segment, its drop is budgeted, and m1_current is run with the wire loads in at the top of the DC resistance range.
     - m1_current at every corner.
   * - F5
     - With L2's loss and the switch, 82 % of M1's current reaches M2 at 824 MHz with the second switch closed, not 93 %, and L2 with C_x peaks near 1.5 GHz, not 1.9 to 2.2 GHz.
     - moderate
     - The loss is carried in the drain-load budget of F2.
     - s21_low_notch_off.
   * - F6
     - Returning the copies to cs changes the bias loop and its start-up, which the op rows alone do not show.
     - moderate
     - The loop and power-up rows run with cs joined through the M1 pair, Ls, L_cm and L_pkg, as the whole-circuit benches already do.
     - bias_loop_overshoot, bias_loop_settle and bias_startup at every corner; the trial in ``doc/failures.rst`` missed bias_startup.
   * - F7
     - Ron of a switch at full gate drive is highest at slow_hot, not slow_cold, and slow_hot is the weakest notch-off corner.
     - minor
     - The second switch is sized for 4 ohm at slow_hot.
     - s21_high_notch_off at slow_hot.
   * - F8
     - Q at 0.9 ohm per nH is 5.0 at 0.9 GHz and 6.3 at 2 GHz, and C1 and R_D sit in the drawn core, so a search result needs a new layout.
     - minor
     - The figures are corrected, and each search result is drawn, checked and extracted before its rows count.
     - the next sign-off run of both configurations.
   * - F9
     - A track of 0.5 ohm at the nominal sheet resistance reaches 0.66 ohm at 14.5 mohm per square.
     - minor
     - Track resistances are printed at the highest sheet resistance, and the wire loads follow the passive corner.
     - noise at slow_cold and slow_hot.
   * - F10
     - Eight more op runs and a larger netlist use up most of CI's margin under 30 minutes.
     - minor
     - The enable transients are timed on the new netlist before it lands. The operating point starts from a nodeset and the fine sparams sweep stops at 3 GHz (4f90e9f).
     - the CI log; ``.ci/run`` of 4f90e9f took 20 min 58 s (``doc/runs.rst``, run times).

The fitted spirals, the doubled input pair and the ground bond
---------------------------------------------------------------

A sixth review worked the plan above through by hand and then checked its two main claims on the extracted core (G1 to G3). It found that a retuned R_D ∥ L_D load alone cannot close slow_hot, so the input pair was given more transconductance at the same current. The plan for the spirals, the input pair, the drain load, S2 and the ground bond was then reviewed once more by a reviewer who had only the specification and that plan, by hand calculation and small decks of kit devices (H1 to H5). The fixes below are built, and their rows ran in the CI run that the README names, whose gaps the README states.

The drain load's budget, with L_D's own capacitance from the fitted spiral model counted in the drain node, was worked out after the search. The model bench measured 0.49 pF from d to ground in the core at typical. The fitted coil adds about 0.21 pF of its own near 17 nH (its bridging capacitance and the shunt branch at 1.5 GHz), growing with its inductance, so an even split of the load between 824 MHz and 2.5 GHz needs L_D near 17.6 nH, where the lossless node reaches about 136 ohm at both edges. The search had set 17.5 nH, where the coil's self-resonance with one end grounded is 2.75 GHz, 10 % above the band.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A parallel R_D ∥ L_D load gives at most 1/(C_d (w2 - w1)) at both band edges, 151 to 164 ohm lossless and about 104 and 132 ohm with a Q of 8. On the extracted core at slow_hot with L_D at 15 nH and nothing else changed, S21 was 9.78 and 9.23 dB, S11 over 824 to 960 MHz -6.76 dB, notch depth 7.38 dB and S21 over 1.57 to 2.5 GHz with the notch off 2.04 dB.
     - serious
     - M1 is 1200 µm a side at the same 6 mA, Cex is gone and its place taken by M1's own gate capacitance, Ls and the tank are retuned, and C_x's MIM is 0.25 pF smaller. The replica and its copies in lna_bias are widened with it.
     - s21_low, s21_high, s11_low, s11_high and notch at every corner on the extracted core; ``make tune`` in ``doc/runs.rst``.
   * - G2
     - With real spirals NF over 1.57 to 2.5 GHz reached 4.98 dB at slow_hot, and 5.54 dB at 0.9 ohm per nH.
     - serious
     - G1's transconductance, with no cut of Rf.
     - nf_low and nf_high at every corner, and nf_low_sheet_high and nf_high_sheet_high at 14.5 mohm per square at slow_hot and fast_cold.
   * - G3
     - With the bias copies at cs a positive loop around the gate feed stretched power-up to 520 ns at slow_cold, and the source track and wiring that the copies do not see still moved M1 by about 0.45 mA per ohm.
     - serious
     - L_cm and the 1 nH package ground are replaced by a ground bond of the input pair's own (3 nH, 0.15 ohm) to a port cs, so the shared source resistance is small and fixed. The copies stay on rppd to vss, recentred for the new source resistance, and the start-up is unchanged. A 30 ohm rsil from cs to the IP's vss damps the common mode that the low-loss bond leaves (``doc/failures.rst``).
     - m1_current, headroom and bias_startup at every corner, m1_current_sheet_ends and headroom_sheet_ends at both ends of TopMetal2's sheet resistance; stability_cm_package_ground and stability_cm_bond_spread with the bond as a wire and as the specification's lumped package ground, 15 % either side of 3 nH.
   * - H1
     - The plan held NF to 5 dB only at the nominal sheet resistance. From the plan's own figures the high band's NF at slow_hot with the spirals at 0.9 ohm per nH would be about 5.46 dB.
     - serious
     - Noise, S21 and notch depth are rows at 14.5 mohm per square at slow_hot and fast_cold, the corners of least and most gain, and the search weighs slow_hot at both ends of the sheet resistance.
     - nf_low_sheet_high, nf_high_sheet_high, s21_low_sheet_high, s21_high_sheet_high and notch_sheet_high; ``make tune``.
   * - H2
     - The drain-load budget of the plan took 0.2 pF for L_D's own capacitance, the low end of the open data, and its impedances did not add up: with 0.63 pF and 17.5 nH the node is 129 ohm at 824 MHz and 160 ohm at 2.5 GHz, not about 151 ohm at both.
     - moderate
     - The budget above takes the coil's capacitance from the EM-fitted law, which grows with L_D, and L_D is set by the search.
     - s21_low and s21_high at every corner.
   * - H3
     - A Q-8 model of the ground bond with series resistance adds about 2.9 ohm a side and would pull M1 15 to 20 % below its current in the stability runs.
     - moderate
     - The bond's lumped Q-8 form is a resistor across the inductance, so it carries no DC. M1's current rows run with the bond as a wire.
     - stability_cm_package_ground; m1_current.
   * - H4
     - M1's drain capacitance grows by 0.37 pF with its width, against the 0.25 pF taken off the C_x MIM.
     - minor
     - None. The 0.12 pF left at x moves the L2 and C_x resonance of the notch-off state by about 2 %, and the notch-off rows are met.
     - s21_low_notch_off and s21_high_notch_off at every corner.
   * - H5
     - L_D's DC resistance drops up to about 0.1 V at 6 mA and lowers the follower's output, which is M4's headroom.
     - minor
     - The headroom row runs at both ends of the sheet resistance.
     - headroom_sheet_ends at every corner.

Aims on the extracted core
--------------------------

The aims of the search on the extracted core were S21 of at least 10.5 dB in both bands with the notch on and 9 dB with it off, notch depth of at least 8 dB, S11 of at most -9 dB, NF of at most 4.6 dB, K of at least 1.2 on every stability row and power of at most 24 mW at typical at both sheet-resistance ends. In the CI run of f3ae048 the notch-off gain (9.11 dB), notch depth (8.24 dB), NF (3.96 dB) and power (23.74 mW) meet them. These aims are missed, each with its best figure from that run:

.. list-table::
   :header-rows: 1

   * - Aim
     - Best figure
     - Attempts
   * - S21 with the notch on, 10.5 dB
     - 10.16 dB (824 to 960 MHz, slow_hot) and 10.18 dB (1.57 to 2.5 GHz, fast_cold)
     - the doubled M1 (G1), the inductor search of 9 trials and the longer L_D trial (``doc/runs.rst``, inductor search)
   * - S11, -9 dB
     - -8.35 dB (824 to 960 MHz, slow_hot)
     - the same search, whose least margin at its start was this figure
   * - K of 1.2 on every stability row
     - 1.017 (mu, fast_cold), 1.025 (common-mode K with halved spiral losses, slow_hot), 1.10 (K with halved losses, fast_cold)
     - for K with halved losses, the resistors beside S2 at 4, 5 and 6 ohm and a narrower S2 (``doc/failures.rst``); none for mu or the common-mode row

Every row of the specification and of the project holds in that run.


The design's coils and the IP's area
------------------------------------

Every spiral of the top cell is now a coil of its own, drawn with the kit's inductor2 and fitted to its own Palace run (``doc/runs.rst``, the design's coils). The table gives the l that the top cell sets beside the drawn coil's figures. L is the series inductance of the EM run at the working frequency, Q and the self-resonance are those with one end grounded, and the self-resonances above the runs' 6 GHz come from the coil's own model. R_dc is that of the coil's model at 7.5 and 14.5 mohm per square. L_D is set 1.5 % above its coil's fitted l, so the model's series inductance at 892 MHz is 1.74 % above the EM run's. The other coils take their fitted l.

.. list-table::
   :header-rows: 1

   * - Coil
     - Top cell l
     - L (EM run)
     - Q at 0.9 / 2 GHz
     - SRF
     - Outline
     - R_dc
   * - Lg
     - 4.891 nH
     - 4.738 nH at 0.892 GHz
     - 6.49 / 10.23
     - 7.1 GHz
     - 252 x 252 µm
     - 2.11 to 4.08 ohm
   * - Ls
     - 0.542 nH
     - 0.532 nH at 0.892 GHz
     - 4.81 / 9.45
     - 35.1 GHz
     - 257 x 288 µm
     - 0.38 to 0.73 ohm
   * - L_D
     - 17.75 nH
     - 18.61 nH at 0.892 GHz
     - 6.29 / 3.44
     - 2.76 GHz, and 2.60 GHz from the model at 17.75 nH
     - 255 x 255 µm
     - 6.73 to 13.01 ohm
   * - L1
     - 3.963 nH
     - 3.829 nH at 1.25 GHz
     - 5.36 / 9.24
     - 9.0 GHz
     - 205 x 205 µm
     - 2.22 to 4.29 ohm
   * - L2
     - 3.104 nH
     - 2.967 nH at 1.25 GHz
     - 5.96 / 10.65
     - 10.8 GHz
     - 248 x 248 µm
     - 1.54 to 2.98 ohm
   * - L3
     - 1.466 nH
     - 1.376 nH at 1.25 GHz
     - 5.84 / 10.87
     - 16.4 GHz
     - 259 x 259 µm
     - 0.72 to 1.39 ohm

The floorplan places the twelve coils with a 30 µm keep-out round each (``doc/runs.rst``, wire loads and floorplan). The core takes 0.459 mm², the coil outlines 0.747 mm² and the IP's bounding box 2.167 mm², so the 1.0 mm² aim is missed by 1.2 mm². Sharing Ls, L_D and the L1 and L2 pair as tapped coils would save about 0.1 mm² for each pair shared and leave the IP above 1.5 mm²; the aim needs coils stacked over one another or over the core, each pair with an EM run for its coupling.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G4
     - The spirals were in no area figure.
     - moderate
     - The sizing function ``caudal_notch/spiral_size.py``, a drawn and EM-run coil for each spiral, and the floorplan with the IP's area.
     - ``tests/test_spiral_size.py``, ``tests/test_floorplan.py`` and the runs in ``doc/runs.rst``; the area stands in ``signoff/pending``.
   * - W1
     - With every wire load in the top cell, S21 at slow_hot fell to 8.47 dB with the notch off, and the notch to 4.67 dB at 14.5 mohm per square (``doc/failures.rst``).
     - serious
     - The source and drain coils beside their pins, 40 µm wires to Ls, L1, L2 and L3, the input block's halves drawn as mirror images, and R_D at 325 ohm with L_D at 17.75 nH.
     - s21_low, s21_high, their notch-off and sheet_high rows, notch_sheet_high and the stability rows at every corner they name.
   * - W2
     - R_D of 375 ohm took K below 1 at fast_cold with the coils' losses halved (0.900 at 1.94 GHz), so the gain that the loads take cannot all be bought back with R_D.
     - serious
     - R_D at 325 ohm, where K is 1.036, and L_D 1.5 % higher for the low band.
     - stability_high_q and stability_cm_high_q.
   * - W3
     - The model's half circuit had no wire loads and read S21 up to 1.86 dB above the transistors.
     - moderate
     - The half circuit takes each coil's own pi model with the tracks and wires of both its ends in series and the wires' capacitance at the pins, read from ``cells/wire_loads.spice``.
     - model_s21 at every corner.
   * - W4
     - At ss, 1.08 V, 85 C with bcs passives S21 over 1.57 to 2.5 GHz read 8.89 dB.
     - moderate
     - C_out and C_dc at 12.2 pF, against the raised trap's series reactance.
     - ``make crossings`` at ss_hot_bcs and ff_hot_low_bcs.
