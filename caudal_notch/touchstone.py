import argparse
import sys
from pathlib import Path

from caudal_notch import runs
from caudal_notch.runs import NOTCH_STATES, PORT_NAMES, REFERENCE_OHMS, RunError


def file_stem(corner, state):
    return f"caudal_notch_{corner}_notch_{state}"


def passive_words(corner):
    return ", ".join(f"{name} {corner.passive(name)}" for name in runs.PASSIVES)


def header(run, corner_name, state, folder):
    corner = run.configuration.corner(corner_name)
    ports = ", ".join(f"{index} {name}" for index, name in enumerate(PORT_NAMES, start=1))
    netlists = runs.Netlists({}, runs.cells_in_netlist(folder / "cells.spice"), runs.parasitics(run.configuration))
    level = "high" if NOTCH_STATES[state] else "low"
    return [
        f"caudal-notch single-ended S-parameters, {file_stem(corner_name, state)}",
        f"corner {corner.name}: process {corner.process}, vdd {corner.vdd:g} V, temperature {corner.temp:g} C",
        f"passive corner: {passive_words(corner)}",
        f"notch {state} (en {level}, notch = {NOTCH_STATES[state]})",
        f"ports: {ports}, {REFERENCE_OHMS:g} ohm reference at every port",
        f"netlist: {netlist_words(netlists)}",
        "spirals: pi models fitted to EM runs of the kit's inductor2 (cells/spiral_fit.spice, indq = 0, rsheet_scale = 1), outside the drawn core; input pair's ground bond 3 nH, 0.15 ohm",
        f"run: configuration {run.configuration.name} ({run.configuration_path}), "
        f"signoff {run.version}, revision {run.revision}, SIGNOFF {run.verdict}",
        f"from {(folder / 'sparams.dat').as_posix()}",
    ]


def netlist_words(netlists):
    parts = []
    for name in netlists.extracted():
        kind = f", {netlists.parasitics}" if netlists.parasitics else ""
        parts.append(f"{name} extracted by {netlists.cells[name]['extracted']}{kind}")
    for name in netlists.drawn():
        loads = " with wire loads" if netlists.cells[name]["wire_loads"] else ""
        parts.append(f"{name} schematic{loads}")
    return "; ".join(parts)


def write_touchstone(run, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in run.corners:
        for state in NOTCH_STATES:
            stem = file_stem(corner, state)
            network = run.sparams(corner, state)
            network.name = stem
            lines = header(run, corner, state, run.sparams_folder(corner, state))
            network.comments = "\n".join(f" {line}" for line in lines)
            network.write_touchstone(stem, dir=out, skrf_comment=False, form="ri")
            written.append(out / f"{stem}.s4p")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caudal_notch.touchstone")
    parser.add_argument("run_folder", nargs="?", default="build/signoff/caudal_notch")
    parser.add_argument("--out", default="build/touchstone")
    parser.add_argument("--root", default=".", help="the project's root, for the configuration")
    parser.add_argument("--config", default="signoff/caudal_notch.toml")
    parser.add_argument("--revision", default=None,
                        help="revision the run was made from, where RUN_FOLDER.revision is missing")
    arguments = parser.parse_args(argv)

    try:
        run = runs.open_run(arguments.run_folder, arguments.root, arguments.config, arguments.revision)
        written = write_touchstone(run, arguments.out)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
