Runs outside CI
===============

These runs are longer or wider than the sign-off run and were made once on the schematics of this revision. Each names its command.

Mismatch, 200 samples
---------------------

``make mc SEED=3`` runs 200 mismatch samples at typical from seed 3. The 3 sigma gain imbalance about the mean is 0.13 dB and the 3 sigma phase imbalance 0.55 degrees, inside the 0.15 dB and 1.5 degree targets of the budget.

Supply sweep at slow_cold
-------------------------

``make vdd-sweep`` runs the op bench at slow_cold with vdd at 1.0, 1.08, 1.2 and 1.32 V.

.. list-table::
   :header-rows: 1

   * - vdd
     - headroom
     - M1 current
     - Ron of S
   * - 1.0 V
     - 33.9 mV
     - 5.33 mA
     - 1.79 ohm
   * - 1.08 V
     - 89.0 mV
     - 5.52 mA
     - 1.50 ohm
   * - 1.2 V
     - 105.1 mV
     - 5.74 mA
     - 1.22 ohm
   * - 1.32 V
     - 119.5 mV
     - 5.93 mA
     - 1.05 ohm

Over the specified supply range every core and bias device is at least 89 mV above saturation. At 1.0 V, below that range, the least margin falls to 34 mV and M1 runs 11 % below its 6 mA design value.

Not run yet
-----------

The crossings of the specification (ss at 1.08 V and -20 C with bcs passives, ff at 1.32 V and 85 C with wcs, ff at 1.08 V and 85 C, and typical transistors with bcs and wcs passives) have not been run. They stand in the pending list.
