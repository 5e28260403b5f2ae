import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

from caudal_notch.measure import SPARAM_NAMES, MeasureError, read_four_port

PORT_NAMES = ("rfin_p", "rfin_n", "rfout_p", "rfout_n")
NOTCH_STATES = {"on": 1, "off": 0}
REFERENCE_OHMS = 50.0


class TouchstoneError(Exception):
    pass


# configuration

def configuration_files(path, root=".", seen=None):
    # included files come before the one that includes them; paths in a
    # configuration are relative to the project's root
    root = Path(root)
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise TouchstoneError(f"{path}: included twice")
    seen.add(path.resolve())
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TouchstoneError(f"{path}: {error}") from None

    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    files = []
    for name in include:
        files += configuration_files(root / name, root, seen)
    files.append((path, data))
    return files


def configuration_corners(path, root="."):
    corners = []
    for source, data in configuration_files(path, root):
        for corner in data.get("corner", []):
            if "name" not in corner:
                raise TouchstoneError(f"{source}: a corner has no name")
            corners.append(corner["name"])
    if not corners:
        raise TouchstoneError(f"{path}: the configuration names no corner")
    return corners


# deck parameters

def deck_parameters(deck):
    # signoff repeats its own .param lines after the deck's, so the last
    # assignment of a name is the one ngspice uses
    deck = Path(deck)
    if not deck.is_file():
        raise TouchstoneError(f"{deck}: no such file")
    parameters = {}
    for line in deck.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            parameters[name.lower()] = value
    return parameters


def parameter_value(parameters, name, deck):
    text = parameters.get(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise TouchstoneError(f"{deck}: parameter {name} = '{text}' is not a number") from None


# sparams runs

def sparams_folder(run_folder, corner, state):
    # an explicit notch_N folder is preferred, and a plain corner folder is
    # taken for notch on only if its deck leaves the notch at 1
    bench = Path(run_folder) / "spec" / "sparams"
    notch = NOTCH_STATES[state]
    candidates = [bench / f"{corner}_notch_{notch}"]
    if notch == 1:
        candidates.append(bench / corner)
    folder = next((candidate for candidate in candidates if candidate.is_dir()), None)
    if folder is None:
        raise TouchstoneError(
            f"no sparams run for {corner} with the notch {state}: "
            f"none of {', '.join(str(candidate) for candidate in candidates)}")

    deck = folder / "run.sp"
    parameters = deck_parameters(deck)
    expected = {"notch": notch, "indq": 0, "biased": 0}
    for name, value in expected.items():
        found = parameter_value(parameters, name, deck)
        if name == "notch" and found is None:
            raise TouchstoneError(f"{deck}: no notch parameter")
        if found is not None and found != value:
            raise TouchstoneError(f"{deck}: {name} = {found:g}, expected {value}")
    return folder


def read_sparams(folder):
    path = Path(folder) / "sparams.dat"
    try:
        frequency, vectors, s = read_four_port(path)
    except MeasureError as error:
        raise TouchstoneError(str(error)) from None
    for name in SPARAM_NAMES:
        if not np.iscomplexobj(vectors[name]):
            raise TouchstoneError(f"{path}: {name} is real, expected real and imaginary columns")
    if len(frequency) > 1 and np.any(np.diff(frequency) <= 0):
        raise TouchstoneError(f"{path}: frequency repeats")
    return frequency, s


def network(folder, title):
    frequency, s = read_sparams(folder)
    result = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=REFERENCE_OHMS, name=title)
    ports = ", ".join(f"{index} {name}" for index, name in enumerate(PORT_NAMES, start=1))
    result.comments = "\n".join([
        f"{title}, single-ended S-parameters, {REFERENCE_OHMS:g} ohm reference at every port",
        f"ports: {ports}",
        f"from {Path(folder) / 'sparams.dat'}",
    ])
    return result


def write_touchstone(run_folder, out, corners):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        for state in NOTCH_STATES:
            stem = f"caudal_notch_{corner}_notch_{state}"
            folder = sparams_folder(run_folder, corner, state)
            network(folder, stem).write_touchstone(stem, dir=out, skrf_comment=False, form="ri")
            written.append(out / f"{stem}.s4p")
    return written


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caudal_notch.touchstone")
    parser.add_argument("run_folder", nargs="?", default="build/signoff/caudal_notch")
    parser.add_argument("--out", default="build/touchstone")
    parser.add_argument("--root", default=".", help="the project's root, for the configuration")
    parser.add_argument("--config", default="signoff/caudal_notch.toml")
    arguments = parser.parse_args(argv)

    try:
        root = Path(arguments.root)
        corners = configuration_corners(root / arguments.config, root)
        written = write_touchstone(arguments.run_folder, arguments.out, corners)
    except TouchstoneError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
