# caudal-notch

caudal-notch is a differential selective-feedback low-noise amplifier on IHP SG13G2 at 1.2 V. One front end covers 824 to 960 MHz and 1.57 to 2.5 GHz, and a switchable notch at 1.25 GHz rejects blockers between the bands. The technique is that of "A Selective Feedback LNA Using Notch Filter in 0.18 µm CMOS" (Seo et al., Journal of the Institute of Electronics Engineers of Korea, 2009, Section II), carried to sg13_lv devices at 1.2 V and a differential signal path.

Each side is a cascoded, inductively degenerated common-source stage (M1, M2) with an R_D ∥ L_D load and a source follower (M3, sink M4). The feedback resistor Rf returns from the follower to the gate of M1 and sets the 50 ohm match together with Lg, Cex and Ls. A double-peak, single-notch tank joins the two cascode nodes, with its enable switch S at the differential virtual ground. A second trap L3 ∥ C3 in series with each output deepens the notch outside the loop, and S3 shorts it when the notch is off. Inductors are lumped models with Q = 8, outside the core.

```
   vdd ─────────────────┬──────────────────┐
                     L_D ∥ R_D             │
                        │ d_p ──────────── M3
             vcas ───── M2                 │ o_p ─ C_out ─┬─ L3 ∥ C3 ─┬─ C_dc ─ rfout_p
                        │ x_p ── tank      │              └──── S3 ───┘
 rfin_p ─ C_in ─ Lg ─┬─ M1                 M4 ◄── vsink
                     │  │ s_p              │
                     ├ Cex ┤              vss
                     │     Ls
                     │     │ cs ─ L_cm ─ L_pkg ─ vss
                     ├── R_G ◄── vg1
                     └── C_fb ─── Rf ─── o_p

 x_p ─ L2 ─ a_p ─┬─ L1 ─┬─ b_p ─ C_b ─ S ─ C_b ─ b_n ─┬─ L1 ─┬─ a_n ─ L2 ─ x_n
                 └─ C1 ─┘                │ en          └─ C1 ─┘
```

The n side mirrors the p side. lna_bias sets vg1 from a replica of M1 under an M2 replica, vcas from an M2-type diode, and vsink from a mirror of M4, all from a 100 µA reference current.

## Results at the typical corner

From `signoff run signoff/caudal_notch.toml` (signoff 1.6c) on this revision. Every netlist in that run is a schematic, with junction areas and estimated wire loads; nothing is extracted from a layout yet. Typical is tt, 1.2 V, 27 C. The limits are the specification's.

| Figure | Typical | Limit |
|---|---|---|
| S21, least over 824 to 960 MHz | 12.66 dB | at least 9 dB |
| S21, least over 1.57 to 2.5 GHz | 12.54 dB | at least 9 dB |
| notch depth at 1.25 GHz | 11.69 dB | at least 5 dB |
| S11, 824 to 960 MHz / 1.57 to 2.5 GHz | -10.61 / -10.93 dB | at most -7 dB |
| NF, 824 to 960 MHz / 1.57 to 2.5 GHz | 2.56 / 3.97 dB | at most 5 dB |
| gain and phase imbalance at 2 GHz, 3 sigma of 50 samples | 0.13 dB, 0.47 deg | 0.3 dB, 3 deg |
| Rollett K, notch on / off | 1.43 / 1.56 | above 1 |
| common-mode Rollett K, notch on / off | 2.78 / 2.40 | above 1 (own row) |
| supply power with the reference current | 23.44 mW | at most 25 mW |
| transient tone gain, lesser of 0.9 and 2 GHz | 12.98 dB | at least 9 dB |
| blocker rejection at 1.25 GHz in the transient | 11.70 dB | none |
| S22, 824 to 960 MHz / 1.57 to 2.5 GHz (stretch) | -5.28 / -4.14 dB | at most -10 dB, missed |

Every row of the specification except the model's S21 error holds at all four corners in the same run. The worst corner figures, the project's own rows and what is still open are in `signoff/pending` and `doc/design_review.rst`.

## Use

The tools are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest), and `signoff`, the sign-off command of this machine. signoff is required: it runs the benches at every corner and its last line decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

```
make sparams                          # S-parameters at typical, notch enabled
make check                            # pytest, then signoff run on each configuration
```

The bench targets take `CORNER=typical|slow|fast`, `TEMP`, `NOTCH=on|off` and, for `make mc`, `SEED`. A slow corner at 27 C or above is slow_hot, below it slow_cold, and fast is fast_cold. `make mc SEED=3` runs 200 mismatch samples, and `make vdd-sweep` runs the operating point over the supply at slow_cold.

| Bench | What it runs | Prints |
|---|---|---|
| sparams | sp from 0.1 to 10 GHz on four single-ended ports, converted to mixed mode | s21_low_db, s21_high_db, notch_db, s11_low_db, s11_high_db, s22_low_db, s22_high_db, k_min, k_cm_min, mu_min |
| noise | .noise from a noiseless 100 ohm differential source into noiseless loads, NF referred to 290 K | nf_low_db, nf_high_db |
| mc | ac at 2 GHz, one mismatch sample a run | gain_imbalance_db, phase_imbalance_deg |
| function | power-up, en raised at 1 µs, tones at 0.9, 1.25 and 2 GHz at -40 dBm from 1.5 µs | wanted_gain_db, blocker_rejection_db, power_mw |
| op | operating point from a 2 µs power-up transient | headroom_mv, id_m1_ma, id_m3_ma, idd_ma, ron_s_ohm, ron_s3_ohm |

Every bench feeds vdd and vss through 1 nH bond wires, with its sources and loads on board ground (`benches/board.spice`). The measurement code is `caudal_notch/measure.py`.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | 100 ohm differential RF input, DC-blocked on chip |
| rfout_p, rfout_n | output | drives 100 ohm differential, DC-blocked on chip on both sides of the trap |
| en | input | 1 enables the notch, CMOS level 0 to vdd |
| iref | input | 100 µA reference current into the IP |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: input_stage, notch_tank, output_buffer, lna_core, lna_bias, inductor and the top, caudal_notch |
| benches | the ngspice decks |
| caudal_notch | measurement code |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests, their own inputs in tests/cases and the planted faults in tests/faults |
| doc | design review, design failures and runs made outside CI |
