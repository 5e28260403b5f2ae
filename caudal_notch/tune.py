"""Centre the lumped inductors over the four corners.

Objective: maximise the least margin, over the four corners with the notch on,
of S21 above 11 dB, notch depth above 8 dB, S11 below -9 dB and (unless left
out) NF below 4.2 dB at typical and 4.8 dB elsewhere, in both bands.
"""
import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

CONFIG = "signoff/caudal_notch.toml"
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")

TOP = Path("cells/caudal_notch.spice")

# name, lower and upper bound, in henry; the inductors outside the core, which
# start from their values in the top level
PARAMETERS = (
    ("l_g", 2e-9, 8e-9),
    ("l_s", 0.3e-9, 1.5e-9),
    ("l_d", 10e-9, 25e-9),
    ("l_1", 2e-9, 6e-9),
    ("l_2", 2e-9, 6e-9),
    ("l_3", 0.8e-9, 3e-9),
)

AIMS = {
    "s21_low": ("min", 11.0),
    "s21_high": ("min", 11.0),
    "notch": ("min", 8.0),
    "s11_low": ("max", -9.0),
    "s11_high": ("max", -9.0),
}
NF_AIMS = {"typical": 4.2, "other": 4.8}

# soft minimum, in dB, so the search sees every margin near the least
SOFTNESS = 0.2


class TuneError(Exception):
    pass


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values[(record["row"], corner)] = float(record["value"])
    return values


def simulate(values, out, cores, noise=True):
    at = [f"--at={name}={value:.6g}" for name, value in values.items()]
    corners = ",".join(CORNERS)
    runs = [("sparams", ["--at=notch=1", "--at=indq=0", "--at=biased=0"])]
    if noise:
        runs.append(("noise", ["--at=notch=1"]))
    figures = {}
    for bench, extra in runs:
        folder = out / bench
        command = ["signoff", "sim", CONFIG, bench, "--corner", corners,
                   "-j", str(cores), "--out", str(folder)] + extra + at
        # signoff sim exits non-zero on a missed row, so completeness is judged
        # from the table
        result = subprocess.run(command, capture_output=True, text=True)
        table = folder / "spec" / "values.csv"
        if not table.is_file():
            raise TuneError(f"{' '.join(command)} wrote no table:\n{result.stdout}{result.stderr}")
        figures.update(read_values(table))
    rows = list(AIMS) + (["nf_low", "nf_high"] if noise else [])
    missing = [f"{row}@{corner}" for row in rows for corner in CORNERS if (row, corner) not in figures]
    if missing:
        raise TuneError(f"no value for {', '.join(missing)}")
    return figures


def margins(figures):
    result = {}
    for corner in CORNERS:
        for row, (sense, aim) in AIMS.items():
            value = figures[(row, corner)]
            result[f"{row}@{corner}"] = value - aim if sense == "min" else aim - value
        nf_aim = NF_AIMS["typical" if corner == "typical" else "other"]
        for row in ("nf_low", "nf_high"):
            if (row, corner) in figures:
                result[f"{row}@{corner}"] = nf_aim - figures[(row, corner)]
    return result


def soft_minimum(values):
    values = np.asarray(values)
    least = values.min()
    return least - SOFTNESS * math.log(np.sum(np.exp(-(values - least) / SOFTNESS)))


def top_values(path=TOP):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            for item in line.split()[1:]:
                name, _, text = item.partition("=")
                values[name] = float(text.rstrip("n")) * 1e-9 if text.endswith("n") else float(text)
    missing = [name for name, _, _ in PARAMETERS if name not in values]
    if missing:
        raise TuneError(f"{path}: no .param value for {', '.join(missing)}")
    return {name: values[name] for name, _, _ in PARAMETERS}


def to_values(point, fixed, varied):
    values = dict(fixed)
    for (name, lower, upper), coordinate in zip(varied, point):
        # a sine map keeps every trial inside its bounds
        values[name] = lower + (upper - lower) * (1 + math.sin(coordinate)) / 2
    return values


def to_point(values, varied):
    point = []
    for name, lower, upper in varied:
        share = (values[name] - lower) / (upper - lower)
        point.append(math.asin(min(max(2 * share - 1, -1.0), 1.0)))
    return np.array(point)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--evaluations", type=int, default=120)
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--out", type=Path, default=Path("build/tune"))
    parser.add_argument("--start", nargs="*", default=[], metavar="NAME=VALUE",
                        help="start values in place of the top level's")
    parser.add_argument("--vary", nargs="*", default=[name for name, _, _ in PARAMETERS],
                        metavar="NAME", help="the inductors to vary; the rest keep their start values")
    parser.add_argument("--without-noise", action="store_true",
                        help="leave the noise bench and the NF margins out, for a quicker search")
    arguments = parser.parse_args(argv)
    varied = [entry for entry in PARAMETERS if entry[0] in arguments.vary]
    unknown = set(arguments.vary) - {name for name, _, _ in PARAMETERS}
    if unknown or not varied:
        raise SystemExit(f"tune: cannot vary {', '.join(sorted(unknown)) or 'nothing'}")

    try:
        start = top_values()
    except TuneError as error:
        sys.exit(f"tune: {error}")
    for item in arguments.start:
        name, _, text = item.partition("=")
        if name not in start:
            raise SystemExit(f"tune: unknown parameter '{name}'")
        start[name] = float(text)

    arguments.out.mkdir(parents=True, exist_ok=True)
    log = open(arguments.out / "tune.log", "w")
    history = []

    def cost(point):
        values = to_values(point, start, varied)
        found = margins(simulate(values, arguments.out / "run", arguments.cores,
                                 noise=not arguments.without_noise))
        least = soft_minimum(list(found.values()))
        worst = min(found, key=found.get)
        history.append((least, values, found))
        line = (f"{len(history):4d} least {min(found.values()):7.3f} ({worst}) soft {least:7.3f} "
                + " ".join(f"{name}={value * 1e9:.3f}n" for name, value in values.items()))
        print(line, flush=True)
        log.write(line + "\n")
        return -least

    point = to_point(start, varied)
    simplex = [point] + [point + 0.15 * np.eye(len(point))[i] for i in range(len(point))]
    try:
        minimize(cost, point, method="Nelder-Mead",
                 options={"maxfev": arguments.evaluations, "initial_simplex": simplex,
                          "xatol": 1e-3, "fatol": 1e-3})
    except TuneError as error:
        sys.exit(f"tune: {error}")

    least, values, found = max(history, key=lambda entry: entry[0])
    print("\nbest, least margin %.3f dB:" % min(found.values()))
    for name, margin in sorted(found.items(), key=lambda item: item[1])[:6]:
        print(f"  {name:22s} {margin:7.3f} dB")
    line = ".param " + " ".join(f"{name}={value * 1e9:.3g}n" for name, value in values.items())
    print(line)
    (arguments.out / "best.txt").write_text(line + "\n")


if __name__ == "__main__":
    main()
