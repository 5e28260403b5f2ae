Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. A second review of the plan followed, also by reading alone, and its cases (C1 to C4 below) were each run once against the first-cut schematic. Each row names the failing case, its severity, the fix, and the bench, row or test that covers it. Rows of the sign-off configuration are named as they stand in ``signoff/caudal_notch.toml`` and its locked limits.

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
     - sparams ``notch`` at every corner. The crossing at ss, 1.08 V, -20 C with bcs passives is not run yet and stands in the pending list.
   * - R2
     - With L_D at most 10 nH the least S21 over both bands is 7.8 dB with S11 at -10 dB and NF at 4 dB.
     - serious
     - L_D is 25 nH and M1 takes 6 mA a side.
     - sparams ``s21_low`` and ``s21_high`` at every corner, noise ``nf_low`` and ``nf_high`` at every corner.
   * - R3
     - Equations 4 and 5 of the published design have no follower, no Rf and no losses, so a model built on them misses the transistors by 5 to 11 dB.
     - serious
     - The model is a nodal solve of the whole half-circuit.
     - The model bench and ``model_s21`` are not built yet and stand in the pending list.
   * - R4
     - With its channel at the cascode DC level, S has too little gate drive at slow_cold and the notch loses 2 to 3 dB.
     - serious
     - S sits behind the DC blocks C_b with its channel returned to vss through rppd, so its gate drive is the whole supply. S3 is held the same way.
     - op ``ron_s`` and ``ron_s3`` (at most 4 ohm) at every corner, with vgs - vth printed beside them.
   * - R5
     - At slow_cold vcas comes to 1.03 to 1.08 V, so the lna_bias leg that makes it is in triode.
     - serious
     - x sits near 0.25 V and vcas near vdd - 150 mV, with M1 at gm/Id near 13.
     - op ``headroom`` (at least 50 mV over the core's signal devices and lna_bias) at every corner, and the sweep from 1.0 to 1.32 V at slow_cold (``make vdd-sweep``) recorded in ``doc/runs.rst``.
   * - R6
     - With M1 at 60/0.13 µm the 3 sigma gain imbalance is 0.30 dB, the limit itself.
     - serious
     - M1 is 600/0.13 µm (78 µm² of gate) a side in four instances. R_D and Rf each have more than 20 µm² of rppd.
     - mc ``gain_imbalance`` and ``phase_imbalance`` with 50 samples, and the 200-sample run ``make mc SEED=3`` recorded in ``doc/runs.rst``.
   * - R7
     - Equation 11 as printed lacks a factor Rf in its M1 term.
     - minor
     - The model will implement equation 10 and check equation 11 with the factor restored.
     - Not built yet, with the model.
   * - R8
     - A noise run with noisy 50 ohm loads reads NF 0.2 dB high.
     - minor
     - The noise bench drives from a noiseless 100 ohm source with noiseless loads and refers NF to 290 K.
     - ``tests/test_measure.py``: a matched 6 dB pad through the same method reads 6.00 dB.
   * - R9
     - The crossing of passives against transistors held the transistors at typical.
     - minor
     - The crossings add ss at 1.08 V and -20 C with bcs passives, and ff at 1.32 V and 85 C with wcs.
     - Not run yet. The crossings stand in the pending list.
   * - R10
     - A plain diode replica of M1 runs M1 25 to 30 % low.
     - minor
     - vg1 comes from a replica of M1 with an M2 replica above it at vcas and a source resistance scaled from Ls, L_cm and L_pkg.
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
