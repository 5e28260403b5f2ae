# caudal-notch

caudal-notch is a differential selective-feedback low-noise amplifier on IHP SG13G2 at 1.2 V. One front end covers 824 to 960 MHz and 1.57 to 2.5 GHz, and a switchable notch at 1.25 GHz rejects blockers between the bands. The technique is that of "A Selective Feedback LNA Using Notch Filter in 0.18 µm CMOS" (Seo et al., Journal of the Institute of Electronics Engineers of Korea, 2009, Section II), carried to sg13_lv devices at 1.2 V and a differential signal path.

Each side is a cascoded, inductively degenerated common-source stage (M1, M2) with an R_D ∥ L_D load and a source follower (M3, sink M4). The feedback resistor Rf returns from the follower to the gate of M1 and sets the 50 ohm match together with Lg and Ls. A double-peak, single-notch tank joins the two cascode nodes, with its enable switch S at the differential virtual ground. While the notch is off, a second switch S2 joins a_p and a_n through 5 ohm of rsil, so each cascode node sees only L2, damped against the negative conductance that an inductive load at M1's drain gives its gate near 0.5 GHz. A second trap L3 ∥ C3 in series with each output deepens the notch outside the loop, and S3 shorts it when the notch is off. The spirals are outside the core, each a pi model fitted to EM runs of the kit's own inductor2 coils. The sources of the input pair leave the chip on a ground bond of their own (cs), and an rsil of 30 ohm from cs to the IP's vss damps the common mode.

```
   vdd ─────────────────┬──────────────────┐
                     L_D ∥ R_D             │
                        │ d_p ──────────── M3
             vcas ───── M2                 │ o_p ─ C_out ─┬─ L3 ∥ C3 ─┬─ C_dc ─ rfout_p
                        │ x_p ── tank      │              └──── S3 ───┘
 rfin_p ─ C_in ─ Lg ─┬─ M1                 M4 ◄── vsink
                     │  │ s_p              │
                     │  Ls                vss
                     │  │ cs ─┬─ ground bond, 3 nH ─ board ground
                     │        └─ R_cm, 30 ohm ─ vss
                     ├── R_G ◄── vg1
                     └── C_fb ─── Rf ─── o_p

 x_p ─ L2 ─ a_p ─┬─ L1 ─┬─ b_p ─ C_b ─ S ─ C_b ─ b_n ─┬─ L1 ─┬─ a_n ─ L2 ─ x_n
             │   └─ C1 ─┘                │ en          └─ C1 ─┘  │
             └──────────────────────── S2 ───────────────────────┘
                                        │ enb
```

The n side mirrors the p side. lna_bias feeds the 100 µA reference current straight into a replica of M1 under an M2 replica and a diode-connected copy of M1, which sinks the current of a level shift to vg1, so M1 runs at about 120 times the replica's 50 µA with no current mirror in between. The replica's source resistor matches the small source resistance that M1 sees through Ls and the ground bond, so M1 barely follows the spirals' DC resistance. A cascoded copy of the replica stack feeds a PMOS mirror that sets vcas through an M2-type diode and vsink through a diode of the M4 type. A start-up comparator senses the mirror's current and, until it passes about half of its final value, pulls vcas and vg1 up.

## Results

The figures below come from `signoff run signoff/caudal_notch.toml` (signoff 1.6c) inside `.ci/run` on a clean clone of revision 0b8c209, with an empty HOME. That revision differs from this one only in the level-shift resistor xrls in lna_bias (3.7 kohm there, 2.4 kohm here, `doc/failures.rst`). The run ended SIGNOFF FAIL for two reasons. The noise run at slow_hot passed signoff's 30-minute limit for one run, so nf_low and nf_high have no figure at slow_hot in it. The own row stability_high_q is open in `signoff/pending`. Every other row of both tables was met. lna_core is simulated from its extraction (Magic, capacitance only) and lna_bias from its schematic with estimated wire loads, and signoff labels such rows "met on the schematic" because lna_bias is not drawn. Every spiral is the EM-fitted pi model at TopMetal2's fitted sheet resistance unless a row says otherwise. The worst corner of each row is named, and typical is tt, 1.2 V, 27 C. The limits are the specification's. `doc/datasheet.md` is still the one generated from the sign-off run of 8af6225, the design with lumped Q-8 inductors, and has not been generated again.

| Figure | Worst | Corner | Typical | Limit |
|---|---|---|---|---|
| S21, least over 824 to 960 MHz | 10.21 dB | slow_hot | 11.17 dB | at least 9 dB |
| S21, least over 1.57 to 2.5 GHz | 10.14 dB | fast_cold | 11.61 dB | at least 9 dB |
| notch depth at 1.25 GHz | 8.10 dB | fast_cold | 11.14 dB | at least 5 dB |
| S11, 824 to 960 MHz | -8.37 dB | slow_hot | -9.14 dB | at most -7 dB |
| S11, 1.57 to 2.5 GHz | -9.69 dB | slow_hot | -10.24 dB | at most -7 dB |
| NF, 824 to 960 MHz | 2.90 dB | typical (slow_hot timed out) | 2.90 dB | at most 5 dB |
| NF, 1.57 to 2.5 GHz | 3.53 dB | typical (slow_hot timed out) | 3.53 dB | at most 5 dB |
| gain imbalance at 2 GHz, mean and 3 sigma of 50 samples | -0.134 dB | typical | | within 0.3 dB |
| phase imbalance at 2 GHz, mean and 3 sigma of 50 samples | -0.58 deg | typical | | within 3 deg |
| Rollett K, 0.1 to 10 GHz, notch on and off | 1.31 | fast_cold, notch off | 1.39 | above 1 |
| supply power with the reference current | | | 23.40 mW | at most 25 mW |
| transient tone gain, lesser of 0.9 and 2 GHz | 10.81 dB | slow_hot | 11.57 dB | at least 9 dB |
| S22, 824 to 960 MHz (stretch) | -4.32 dB | fast_cold | -5.59 dB | at most -10 dB, missed |
| S22, 1.57 to 2.5 GHz (stretch) | -3.28 dB | fast_cold | -3.82 dB | at most -10 dB, missed |

With the spirals at 14.5 mohm per square at slow_hot, NF was 3.97 and 4.15 dB in the two bands. The project's own rows in the same run:

| Figure | Worst | Corner | Limit |
|---|---|---|---|
| S21 with en low, 824 to 960 / 1.57 to 2.5 GHz | 9.46 / 10.13 dB | slow_hot | at least 9 dB |
| S21 at 14.5 mohm per square, 824 to 960 / 1.57 to 2.5 GHz | 9.16 / 9.51 dB | slow_hot / fast_cold | at least 9 dB |
| notch depth at 14.5 mohm per square | 6.45 dB | fast_cold | at least 5 dB |
| NF at 14.5 mohm per square, 824 to 960 / 1.57 to 2.5 GHz | 3.97 / 4.15 dB | slow_hot | at most 5 dB |
| common-mode Rollett K, notch on and off | 1.22 | slow_hot | above 1 |
| common-mode K with the ground bond as the lumped Q-8 package ground / at 15 % either side of 3 nH | 1.29 / 1.22 | slow_hot | above 1 |
| mu, notch on and off | 1.017 | fast_cold | above 1 |
| K with every spiral loss halved | 0.908 | fast_cold, notch off | above 1, open |
| common-mode K with every spiral loss halved | 1.025 | slow_hot | above 1 |
| K and common-mode K with three quarters of every spiral loss | 1.15 / 1.60 | fast_cold / slow_hot | above 1 |
| notch depth with en low, outputs open or held at vdd/2 | -4.43 dB | fast_cold | at most 1 dB |
| blocker rejection in the transient, en high / after it falls / after it rises | 8.76 / -3.31 / 8.75 dB | slow_cold / fast_cold / slow_cold | at least 5 / at most 1 / at least 5 dB |
| wanted-tone settling after en falls / rises | 16 / 9 ns | slow_cold / every corner | at most 50 ns |
| M1 drain current | 5.87 to 6.16 mA | typical at 14.5, slow_cold at 7.5 mohm per square | 5.4 to 6.6 mA |
| power at 7.5 / 14.5 mohm per square | 23.74 / 23.07 mW | typical | at most 25 mW |
| power-up until M1 stays within 2 % | 454 ns | slow_cold | at most 500 ns |

The model is within 0.117 dB of the transistors' S21 over both bands (model_s21, at most 1 dB), and its built tank stops at 1.265 GHz at typical and 1.322 GHz at fast_cold (model_f_stop, 1.125 to 1.375 GHz). Ron of S with both C_b is at most 2.31 ohm and of S3 1.75 ohm. The saturation margin is at least 68.1 mV, and the M1 current after a 10 % step of iref overshoots by 0.09 % and settles to 5 % in 259 ns. The bias rows (M1 current, margins, power-up and power) depend on xrls and are the figures of 0b8c209.

The spirals' values come from `make tune` on the extracted core (`doc/runs.rst`), and their fitted Q at 0.9 GHz, with one end grounded, is 4.4 (Ls) to 6.3 (L_D), below the Q of 8 that the specification states for its lumped inductors. The input pair's ground bond (port cs, 3 nH and 0.15 ohm) is part of the IP's requirements on its package. `make crossings` on this design (`doc/runs.rst`) met every locked row, and at ff, 1.32 V, 85 C with wcs passives left M1 at 6.72 mA and the M2 replica 11.5 mV above saturation, both listed in `signoff/pending`.

The drawn core is 612.4 x 559.4 µm and holds 109,289 µm² of MIM, from `make layout`. `signoff run signoff/lna_core.toml` was not reached in that CI run, which was stopped while the main configuration's faults ran. The core passed DRC and LVS in `signoff run signoff/lna_core.toml --only drc,lvs` after it was redrawn. The picture below is made by `make picture` from the built GDS.

![lna_core layout](doc/lna_core_layout.png)

The RF tracks' resistance and the rppd end dummies (design review, E4 and E5) are not built yet and stand in `signoff/pending`.

## Model

`caudal_notch/model.py` implements the equations of "A Selective Feedback LNA Using Notch Filter in 0.18 µm CMOS" (Section II): the tank impedance with its stop and pass frequencies (equations 1 to 3), the input impedance (equation 4), the voltage gain (equation 5) and the noise figure (equation 10, and equation 11 with the factor Rf that its M1 term lacks as printed restored). Equations 1 to 3 map onto the tank as built with L = L1 + L2 and k = L2/(L1 + L2), and a second form adds C_b and the switch. It also gives IIP3 from M1's transconductance nonlinearity inside the input network, and the 3 sigma gain and phase imbalance from the kit's mismatch coefficients (read from the kit's own files) and the drawn device sizes. `caudal_notch/half_circuit.py` solves the differential half circuit by nodal analysis from small-signal elements: M1 to M3, the tank with S closed, the spirals with the pi model and fitted laws of `cells/spiral_fit.spice`, R_D, Rf with C_fb, the DC blocks, the trap and the 50 ohm ports.

The model bench (`caudal_notch/model_bench.py`) measures those elements on the extracted core at each corner, from the admittances between the core's own nets at the operating point, and compares the half circuit's S21 with an S-parameter run of the whole circuit. In the run above the model is within 0.105 dB of the transistors over both bands at every corner (locked limit 1 dB). Its built tank stops at 1.192 to 1.317 GHz, against the transistors' S21 minimum of 1.178 to 1.301 GHz. Where the model and the transistors part is recorded in `doc/runs.rst`: the model's IIP3 of 6.5 dBm covers M1 alone, while a two-tone transient of the transistors at typical reads -7.9 dBm; its NF from equation 10 omits M2 and the RF model's gate and substrate noise; and its 3 sigma imbalance (0.23 dB, 1.0 degree at typical) is about twice that of the 50 mismatch samples.

With the paper's own design values (Section II.1.c) equation 10 gives 2.85 and 3.49 dB at 0.9 and 2 GHz and the restored equation 11 gives 2.63 and 3.28 dB, not the 2.23 and 2.3 dB that the paper prints; `tests/test_model.py` keeps that comparison as an expected failure, a listed miss that does not fail CI.

The datasheet, `doc/datasheet.md`, is generated from the sign-off run by `make datasheet`.

The runs made outside CI (inductor search, crossings, 200 mismatch samples, supply sweep, noise contributions, run times) are in `doc/runs.rst`, and what is still open is in `signoff/pending`.

## Use

The tools are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic and KLayout with the kit's set-up (the layout pictures need KLayout's Python module, `$PYTHON_EXE`), Python 3 with the packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest), and `signoff`, the sign-off command of this machine. The spiral EM runs, outside CI, use palace-solver, gmsh and gds2palace from `requirements-em.txt` in the project's own `.venv` (`make venv`). gds2palace is GPL-3.0 and is run as a tool, never copied into the project. signoff is required: it runs DRC, LVS and extraction of the drawn core and the benches at every corner, and its last line decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

The specification's targets run in this order from a fresh clone:

```
make sparams CORNER=slow TEMP=85 NOTCH=on   # S21, S11, S22, stability
make noise CORNER=fast TEMP=-20             # NF from .noise
make mc SEED=3                              # gain and phase imbalance, 200 samples
make layout extract                         # core in Magic, DRC, LVS, extracted benches
make model CORNER=typical                   # Python model against transistors
make datasheet
```

`make help` lists every target with its arguments and its time on 8 cores, and `make check` runs pytest, the layout and `signoff run` on each configuration, as CI does.

Every bench target simulates the extracted core, and draws it first (5 s) when the GDS is missing or older than a layout script or cell. It runs one bench at one corner with every bench parameter at its deck's default and the notch in the state that NOTCH names (on where NOTCH is not given), prints that run's figures with their units, and exits 0 when every run gave its figures. It judges no row: a figure outside its limit is printed as it is, and the rows are judged at every corner by `signoff run`. Each target keeps signoff's own output in build/sim/BENCH/CORNER/sim.log. `make mc` prints, for each figure, the sigma and 3 sigma over its samples and the least and greatest sample, all in the figure's unit.

| Argument | Values | Default |
|---|---|---|
| CORNER | typical (tt, 1.2 V, typical passives), slow (ss, 1.08 V, wcs), fast (ff, 1.32 V, bcs) | typical |
| TEMP | a number of degrees C from -20 to 85 | 27 for typical, -20 for slow and fast |
| NOTCH | on (en high) or off (en low), for the benches whose deck has a notch state | on |
| SEED | a whole number of 0 or more, for mc | signoff's own draw |

CORNER=slow at -20 and 85 C and CORNER=fast at -20 C are the sign-off corners slow_cold, slow_hot and fast_cold. Any other temperature runs the same process, supply and passives at that temperature, under a corner named by them (ff_1v32_bcs at 85 C for CORNER=fast TEMP=85, from `signoff/temperature/caudal_notch_temperature.toml`). A default that was taken is printed, and a value outside these ranges is refused with a message that names the argument.

`make model` writes its S21 plot into build/model. `make datasheet` writes doc/datasheet.md and its plots from the sign-off run of both configurations, and `make touchstone` writes build/touchstone/caudal_notch_CORNER_notch_on.s4p and _notch_off.s4p from its S-parameter runs, with ports 1 rfin_p, 2 rfin_n, 3 rfout_p and 4 rfout_n, 50 ohm each. Both run the sign-off first (about 40 minutes on 8 cores, with progress each minute) when it is missing or older than the sources, and record the revision it ran on in build/signoff/NAME.revision. Targets run outside CI: `make two-tone`, `make vdd-sweep`, `make crossings`, `make noise-parts`, `make tune` (the inductor search), `make picture`, and `make em` with `make spiral-fit` (the Palace runs of the spirals and the fit of their pi model, `doc/runs.rst`).

| Bench | What it runs | Prints |
|---|---|---|
| sparams | sp from 0.1 to 10 GHz on four single-ended ports, converted to mixed mode; parameters notch, indq and biased | s21_low_db, s21_high_db, notch_db, notch_minimum_ghz, s11_low_db, s11_high_db, s22_low_db, s22_high_db, k_min, k_cm_min, mu_min |
| noise | .noise over each band from a noiseless 100 ohm differential source into noiseless loads, NF referred to 290 K | nf_low_db, nf_high_db |
| mc | ac at 2 GHz, one mismatch sample a run | gain_imbalance_db, phase_imbalance_deg |
| function | power-up, en raised at 0.5 µs, tones at 0.9, 1.25 and 2 GHz at -40 dBm from 0.8 µs | wanted_gain_db, blocker_rejection_db, power_mw |
| enable | transient from the operating point with en high and the tones on from the start, en dropped at 50 ns and raised at 125 ns | rejection_on_db, rejection_off_db, rejection_again_db, settle_fall_ns, settle_rise_ns |
| op | operating point from a 1 µs power-up transient; margins from one-finger copies of M1 to M4 at the core's voltages | headroom_mv, margin_m1_mv to margin_m4_mv, margin_bias_mv, id_m1_ma, id_m3_ma, idd_ma, power_mw, startup_ns |
| loop | iref stepped by 10 % at 1 µs | overshoot_pct, settle_ns |
| switch | ac with the tank and trap inductors opened, a test current across S and across S3 | ron_s_ohm, ron_s3_ohm |
| noise_parts | one noise point at 2 GHz with every source kept (outside CI) | share of each device group in the output noise |
| model | a command: the operating point and S-parameters of the whole circuit, the core's admittances between its own nets, a DC sweep of M1's gate, then the model | s21_error_db, f_stop_built_ghz, f_stop_ghz, f_pass1_ghz, f_pass2_ghz, nf_low_db, nf_high_db, iip3_dbm, gain_imbalance_db, phase_imbalance_deg, and the closed forms beside the nodal solve |
| two_tone | tones at 1.99 and 2.01 GHz from 0.8 µs at `pin_dbm` each (outside CI) | gain_db, im3_low_dbc, im3_high_dbc, iip3_dbm |

The sparams deck has two parameters besides notch that only the stability and notch-off rows set, and the board and the spirals have three more that rows set on any bench. indq scales the spirals' losses: 0 is the fitted model, 1 halves every loss of every spiral and 2 keeps three quarters of it, because less loss damps less and K must hold with either. The supply bond wires, lumped models with Q = 8 at 0.9 and 2.0 GHz, take their own low-loss forms with it (Q of 8 or more from 2.5 to 10 GHz with 1, 7.2 or more from 0.1 to 0.9 GHz with 2). Their gain and notch figures are not those of the design. biased=1 holds both outputs at vdd/2 through the ports, as a mixer input would, for the row notch_off_biased. rsheet_scale scales every spiral's DC resistance (and its rising metal loss by the square root) over the EM stack-up's TopMetal2 of 11 mohm per square, so 0.682 and 1.318 are the metal's 7.5 and 14.5 mohm per square. bond=1 turns the input pair's ground bond from a wire (3 nH, 0.15 ohm) into the specification's lumped package ground with Q = 8 at 1.34 GHz and no DC resistance, and bondl scales its inductance. The bench targets run with indq=0, biased=0, rsheet_scale=1, bond=0 and bondl=1.

Every bench feeds vdd and vss through 1 nH bond wires and returns cs to board ground through its own 3 nH bond, with its sources and loads on board ground, and takes the reference current from a board source that needs 0.9 V of supply (`benches/board.spice`). The measurement code is `caudal_notch/measure.py`.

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
| cells | one SPICE subcircuit a block: input_stage, notch_tank, output_buffer, lna_core, lna_bias, inductor (the lumped model and the spiral pi model, with its generated table spiral_fit.spice) and the top, caudal_notch |
| layout | the Magic scripts of the core (lna_input, lna_tank, lna_output and the assembly lna_core), the GDS mending step and the picture script |
| em | the spiral drawing (KLayout Python, the kit's inductor2) and the Palace model and run (gds2palace) |
| benches | the ngspice decks |
| caudal_notch | measurement code, the model with its half-circuit solve and bench, the datasheet and Touchstone writers, the noise breakdown, the inductor search, and the spiral pi model's fit and its Python twin |
| signoff | the sign-off configurations of the whole circuit and of the drawn core, the locked limits, the crossing corners and the pending list |
| tests | pytest tests, their own inputs in tests/cases and the planted faults in tests/faults |
| doc | the datasheet (generated), design review, design failures and runs made outside CI |
