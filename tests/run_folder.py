import json
import math

import numpy as np
from scipy.constants import Boltzmann

LIBRARY = "/nokit/models"
SPARAM_NAMES = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]


def corner_deck(process, vdd, temp, passive="typ"):
    # the corner lines that signoff writes at the head of each deck
    lines = [f".lib {LIBRARY}/cornerMOSlv.lib mos_{process}",
             f".lib {LIBRARY}/cornerRES.lib res_{passive}",
             f".lib {LIBRARY}/cornerCAP.lib cap_{passive}",
             f".lib {LIBRARY}/cornerHBT.lib hbt_{passive}",
             f".temp {temp}",
             f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


# the corners of the small configurations in test_datasheet and test_runs:
# process, supply, temperature and passive corner
CORNERS = {
    "typical": ("tt", 1.2, 27, "typ"),
    "slow_hot": ("ss", 1.08, 85, "typ"),
    "fast_cold": ("ff", 1.32, -20, "bcs"),
}
CORNER_DECKS = {name: corner_deck(*corner) for name, corner in CORNERS.items()}


def corner_tables(names):
    # the [[corner]] tables of a limits file, in the order given
    tables = []
    for name in names:
        process, vdd, temp, passive = CORNERS[name]
        lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passive != "typ":
            lines += [f'{kind} = "{passive}"' for kind in ("res", "cap", "hbt")]
        tables.append("\n".join(lines) + "\n")
    return "\n".join(tables)


def write_report(folder, name, verdict="PASS", items=(), version="0.0test"):
    report = {"version": version, "name": name, "verdict": verdict,
              "checks": {"spec": {"items": list(items)}}}
    (folder / "report.json").write_text(json.dumps(report))
    return report


# a small sign-off run of three corners, listed out of alphabetical order

LIMITS = 'kind = "models"\nkit = "ihp-sg13g2"\n\n' + corner_tables(["typical", "slow_hot", "fast_cold"]) + """
[[spec]]
name = "s21_low"
figure = "sparams.s21_low_db"
min = 9
unit = "dB"
about = "S21 low"

[[spec]]
name = "gain_imbalance"
figure = "mc.gain_imbalance_db"
min = -10
max = 10
unit = "dB"
samples = 2
statistic = "3sigma"
about = "gain imbalance"

[[spec]]
name = "model_s21"
figure = "model.s21_error_db"
max = 1
unit = "dB"
about = "model error"
"""

CONFIGURATION = """include = "signoff/small.limits.toml"

[[cell]]
name = "lna_core"
layout = "build/layout/{cell}_mended.gds"
parasitics = "c"

[[bench]]
name = "sparams"
deck = "benches/sparams.sp"

[[bench]]
name = "mc"
deck = "benches/mc.sp"

[[bench]]
name = "model"
command = "python3 -m caudal_notch.model_bench"
cell = ["lna_core", "lna_bias"]

[[spec]]
name = "stability"
figure = "sparams.k_min"
min = 1
at = {notch = [0, 1]}
about = "Rollett K"
"""

VALUES = """row,where,value,unit,netlist
s21_low,typical,12.5,dB,schematic
s21_low,slow_hot,9.75,dB,schematic
s21_low,fast_cold,11,dB,schematic
stability,typical notch=0,1.25,,schematic
stability,typical notch=1,1.5,,schematic
model_s21,typical,0.25,dB,model
"""

CELLS = """* The cells of bench sparams
* lna_core, extracted by Magic
.subckt lna_core a b vss
c1 a vss 1f
.ends
* lna_bias
.subckt lna_bias a vss
xwire a vss cparasitic c=20f
.ends
"""

REVISION = "0123abc-dirty"
FREQUENCIES = np.array([0.5, 1.0, 1.25, 2.0]) * 1e9

# an input noise density of sqrt(4 k T0 R) doubles the source's noise: 3.0103 dB
NOISE_DENSITY = math.sqrt(4 * Boltzmann * 290 * 100)


def four_port(scale=1.0):
    s = np.zeros((len(FREQUENCIES), 4, 4), dtype=complex)
    s[:, 2, 0] = s[:, 3, 1] = scale * (2.0 + 0.5j)
    s[:, 0, 0] = 0.1 - 0.2j
    return s


def write_four_port(path, s, frequencies=FREQUENCIES):
    names = ["frequency"] + [name for name in SPARAM_NAMES for _ in range(2)]
    lines = [" ".join(names)]
    for index, frequency in enumerate(frequencies):
        fields = [f"{frequency:.10e}"]
        for name in SPARAM_NAMES:
            value = s[index, int(name[2]) - 1, int(name[4]) - 1]
            fields += [f"{value.real:.10e}", f"{value.imag:.10e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def write_bench_run(folder, corner, parameters="", cells=CELLS, sample=False):
    # signoff runs a mismatch sample on the kit's mismatch models of the corner's sections
    process, vdd, temp, passive = CORNERS[corner]
    deck = corner_deck(process + "_mismatch", vdd, temp, passive + "_mismatch") if sample else CORNER_DECKS[corner]
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n{deck}{parameters}")
    (folder / "cells.spice").write_text(cells)


def write_run(root):
    (root / "signoff").mkdir()
    (root / "signoff" / "small.limits.toml").write_text(LIMITS)
    (root / "signoff" / "small.toml").write_text(CONFIGURATION)
    run = root / "build" / "signoff" / "small"
    (run / "spec").mkdir(parents=True)
    write_report(run, "small")
    (run.parent / "small.revision").write_text(REVISION + "\n")
    (run / "spec" / "values.csv").write_text(VALUES)

    sparams = run / "spec" / "sparams"
    for corner in CORNER_DECKS:
        for name, notch, scale in ((corner, 1, 1.0), (f"{corner}_notch_0", 0, 0.5)):
            write_bench_run(sparams / name, corner, f".param notch=1 indq=0 biased=0\n.param notch={notch}\n")
            write_four_port(sparams / name / "sparams.dat", four_port(scale))
    write_bench_run(sparams / "typical_indq_1_notch_1", "typical", ".param notch=1 indq=0\n.param indq=1 notch=1\n")
    write_four_port(sparams / "typical_indq_1_notch_1" / "sparams.dat", four_port())

    noise = run / "spec" / "noise" / "typical"
    noise.mkdir(parents=True)
    for name, low, high in (("noise_low.dat", 0.8e9, 1.0e9), ("noise_high.dat", 1.5e9, 2.5e9)):
        (noise / name).write_text(
            "frequency inoise_spectrum\n"
            + "".join(f"{frequency:.6e} {NOISE_DENSITY:.10e}\n" for frequency in (low, high)))

    # vp twice the size of vn and 2 degrees past opposite it: 6.0206 dB and 2 degrees
    for sample, angle in ((1, 2.0), (2, -2.0)):
        folder = run / "spec" / "mc" / f"typical_sample_{sample}"
        write_bench_run(folder, "typical", sample=True)
        vp = 2 * np.exp(1j * np.radians(angle))
        (folder / "mc.dat").write_text(f"frequency vp vp vn vn\n2e9 {vp.real:.12e} {vp.imag:.12e} -1 0\n")

    model = run / "spec" / "model" / "typical"
    model.mkdir(parents=True)
    (model / "command.log").write_text("s21_error_db = 0.25\nid_m1_ma = 6\nnot a figure line\n")
    (model / "model_s21.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    return root / "signoff" / "small.toml", run
