import csv
import json
import math
import re
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np
import skrf

from caudal_notch import measure
from caudal_notch.configuration import ConfigurationError, configuration_files
from caudal_notch.decks import param_assignments
from caudal_notch.measure import SPARAM_NAMES, MeasureError, read_four_port

PORT_NAMES = ("rfin_p", "rfin_n", "rfout_p", "rfout_n")
REFERENCE_OHMS = 50.0
NOTCH_STATES = {"on": 1, "off": 0}
PASSIVES = ("res", "cap", "hbt")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}
REVISION_PATTERN = re.compile(r"[0-9A-Za-z][\w.+/-]*")


class RunError(Exception):
    pass


def measured(path, work, *arguments):
    # measure's messages name the file but not always its folder
    try:
        return work(*arguments)
    except MeasureError as error:
        text = str(error)
        raise RunError(text if str(path) in text else f"{path}: {text}") from None


# configuration

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: dict
    params: dict = field(default_factory=dict)

    def passive(self, name):
        # a corner that leaves a passive corner out runs it typical
        return self.passives.get(name, "typ")


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    source: Path
    specification: bool
    stretch: bool = False
    corners: list | None = None
    samples: int | None = None
    statistic: str | None = None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Configuration:
    path: Path
    files: list
    corners: list
    rows: dict
    cells: list
    benches: dict

    @property
    def name(self):
        return self.path.stem

    @property
    def corner_names(self):
        return [corner.name for corner in self.corners]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise RunError(f"{self.path}: no corner {name}")


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"{what} is not a finite number")
    return float(value)


def read_corner(entry, source):
    name = entry.get("name")
    if not name:
        raise RunError(f"{source}: a corner has no name")
    missing = [key for key in ("process", "vdd", "temp") if key not in entry]
    if missing:
        raise RunError(f"{source}: corner {name} has no {', '.join(missing)}")
    return Corner(
        name=name, process=entry["process"],
        vdd=finite(entry["vdd"], f"{source}: vdd of corner {name}"),
        temp=finite(entry["temp"], f"{source}: temp of corner {name}"),
        passives={key: entry[key] for key in PASSIVES if key in entry},
        params=dict(entry.get("params", {})))


def read_row(spec, source, top):
    name = spec.get("name")
    if not name or "figure" not in spec:
        raise RunError(f"{source}: a [[spec]] row lacks its name or figure")
    if "min" not in spec and "max" not in spec:
        raise RunError(f"{source}: row {name} has no limit (neither min nor max)")
    limits = {key: finite(spec[key], f"{source}: {key} of row {name}") if key in spec else None
              for key in ("min", "max")}
    return Row(
        name=name, figure=spec["figure"], minimum=limits["min"], maximum=limits["max"],
        unit=spec.get("unit", ""), about=spec.get("about", name), source=source,
        specification=source != top, stretch=bool(spec.get("stretch", False)),
        corners=spec.get("corners"), samples=spec.get("samples"), statistic=spec.get("statistic"))


def load_configuration(path, root="."):
    try:
        files = configuration_files(path, root)
    except ConfigurationError as error:
        raise RunError(str(error)) from None
    top = files[-1][0]
    corners, rows, cells, benches = [], {}, [], {}
    for source, data in files:
        corners += [read_corner(entry, source) for entry in data.get("corner", [])]
        cells += data.get("cell", [])
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for spec in data.get("spec", []):
            row = read_row(spec, source, top)
            if row.name in rows:
                raise RunError(f"{source}: row {row.name} is defined twice")
            rows[row.name] = row
    if not corners:
        raise RunError(f"{path}: the configuration names no corner")
    return Configuration(path=Path(path), files=[source for source, _ in files], corners=corners,
                         rows=rows, cells=cells, benches=benches)


# report, revision and values

def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise RunError(f"{path}: not a JSON object")
    for key in ("version", "name", "verdict", "checks"):
        if key not in report:
            raise RunError(f"{path}: no '{key}'")
    return report


def revision_path(folder):
    folder = Path(folder)
    return folder.parent / f"{folder.name}.revision"


def read_revision(folder, given=None):
    # make writes the revision of the tree that a run was made from beside its folder; a revision
    # given by hand stands in only where that file is missing
    path = revision_path(folder)
    if not path.is_file():
        if given:
            return given
        raise RunError(f"{path}: no such file, and no revision was given")
    lines = path.read_text().splitlines()
    if len(lines) != 1 or not REVISION_PATTERN.fullmatch(lines[0].strip()):
        raise RunError(f"{path}: expected one line with a revision, found {lines[:3]}")
    revision = lines[0].strip()
    if given and given != revision:
        raise RunError(f"{path}: the run was made from {revision}, but revision {given} was given")
    return revision


@dataclass
class Value:
    row: str
    corner: str
    condition: str
    value: float
    unit: str
    netlist: str


def split_where(where, corners):
    # "slow_cold notch=0", "typical, 3sigma of 50 samples"
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner:
            return corner, ""
        if where.startswith(corner) and where[len(corner)] in " ,":
            return corner, where[len(corner):].lstrip(" ,")
    return None, where


def read_value(fields, configuration, where_text):
    name, where, text, unit, netlist = fields
    row = configuration.rows.get(name)
    if row is None:
        limits = ", ".join(str(source) for source in configuration.files)
        raise RunError(f"{where_text}: row {name} has no limit in {limits}")
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where_text}: value '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where_text}: value of {name} is {text}")
    if row.unit and unit != row.unit:
        raise RunError(f"{where_text}: unit '{unit}' of {name}, expected '{row.unit}'")
    corner, condition = split_where(where, configuration.corner_names)
    if corner is None:
        raise RunError(f"{where_text}: '{where}' names no corner of {configuration.path}")
    return Value(name, corner, condition, value, unit, netlist)


def read_values(run_folder, configuration):
    path = Path(run_folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    values = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise RunError(f"{path}: header is {header}, expected {VALUES_HEADER}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise RunError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            values.append(read_value(fields, configuration, f"{path}:{number}"))
    return values


# decks

def deck_parameters(deck):
    # signoff repeats its own .param lines after the deck's, so the last
    # assignment of a name is the one ngspice uses
    deck = Path(deck)
    if not deck.is_file():
        raise RunError(f"{deck}: no such file")
    return dict(param_assignments(deck))


def parameter_value(parameters, name, deck):
    text = parameters.get(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise RunError(f"{deck}: parameter {name} = '{text}' is not a number") from None


def deck_corner(deck):
    # the model sections and temperature that signoff wrote into the deck
    deck = Path(deck)
    sections, temperature = {}, None
    for line in deck.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib":
            kind, _, section = fields[2].lower().partition("_")
            sections.setdefault(kind, section)
        elif len(fields) == 2 and fields[0].lower() == ".temp":
            temperature = fields[1]
    return sections, temperature


def check_deck_corner(deck, corner, conditions):
    sections, temperature = deck_corner(deck)
    # a mismatch sample runs the corner's sections with the kit's mismatch models
    suffix = "_mismatch" if "sample" in conditions else ""
    expected = {"mos": corner.process + suffix, **{name: corner.passive(name) + suffix for name in PASSIVES}}
    for kind, section in expected.items():
        if sections.get(kind) != section:
            raise RunError(f"{deck}: {kind} models '{sections.get(kind)}', corner {corner.name} "
                           f"asks for '{section}'")
    temp = conditions.get("temp", corner.temp)
    if temperature is None or not math.isclose(float(temperature), temp):
        raise RunError(f"{deck}: .temp {temperature}, corner {corner.name} asks for {temp:g}")
    vdd = parameter_value(deck_parameters(deck), "vdd", deck)
    if vdd is None or not math.isclose(vdd, conditions.get("vdd", corner.vdd)):
        raise RunError(f"{deck}: vdd = {vdd}, corner {corner.name} asks for "
                       f"{conditions.get('vdd', corner.vdd):g}")


# bench runs

@dataclass
class BenchRun:
    bench: str
    corner: str
    folder: Path
    conditions: dict

    @property
    def deck(self):
        return self.folder / "run.sp"

    @property
    def sample(self):
        return self.conditions.get("sample")


def folder_conditions(name, corners, folder):
    # CORNER, then PARAM_VALUE pairs whose names may hold underscores: typical_pin_dbm_-20
    corner = next((corner for corner in sorted(corners, key=len, reverse=True)
                   if name == corner or name.startswith(corner + "_")), None)
    if corner is None:
        raise RunError(f"{folder}: names no corner of the configuration")
    conditions, words = {}, []
    for token in name[len(corner) + 1:].split("_") if name != corner else []:
        try:
            value = float(token)
        except ValueError:
            words.append(token)
            continue
        if not words:
            raise RunError(f"{folder}: value {token} has no parameter name")
        conditions["_".join(words)] = value
        words = []
    if words:
        raise RunError(f"{folder}: parameter {'_'.join(words)} has no value")
    return corner, conditions


def check_deck_conditions(run):
    parameters = deck_parameters(run.deck)
    for name, value in run.conditions.items():
        if name in ("sample", "temp", "vdd"):
            continue
        found = parameter_value(parameters, name, run.deck)
        if found is None or found != value:
            raise RunError(f"{run.deck}: {name} = {found}, the folder name says {value:g}")


def bench_runs(run_folder, bench, configuration):
    folder = Path(run_folder) / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"{folder}: no such folder")
    runs = []
    for path in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, conditions = folder_conditions(path.name, configuration.corner_names, path)
        run = BenchRun(bench, corner, path, conditions)
        if "command" not in configuration.benches.get(bench, {}):
            check_deck_conditions(run)
            check_deck_corner(run.deck, configuration.corner(corner), conditions)
        runs.append(run)
    if not runs:
        raise RunError(f"{folder}: no run folder")
    order = {name: index for index, name in enumerate(configuration.corner_names)}
    return sorted(runs, key=lambda run: (order[run.corner], sorted(run.conditions.items())))


# s-parameters

def four_port_network(path, name=None):
    # single-ended four-port of one sparams run, ports in PORT_NAMES order
    path = Path(path)
    frequency, vectors, s = read_four_port(path)
    for vector in SPARAM_NAMES:
        if not np.iscomplexobj(vectors[vector]):
            raise MeasureError(f"{path}: {vector} is real, expected real and imaginary columns")
    if len(frequency) > 1 and np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency repeats")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s,
                           z0=REFERENCE_OHMS, name=name or path.stem)
    network.port_names = list(PORT_NAMES)
    return network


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
        raise RunError(
            f"no sparams run for {corner} with the notch {state}: "
            f"none of {', '.join(str(candidate) for candidate in candidates)}")

    deck = folder / "run.sp"
    parameters = deck_parameters(deck)
    expected = {"notch": notch, "indq": 0, "biased": 0}
    for name, value in expected.items():
        found = parameter_value(parameters, name, deck)
        if name == "notch" and found is None:
            raise RunError(f"{deck}: no notch parameter")
        if found is not None and found != value:
            raise RunError(f"{deck}: {name} = {found:g}, expected {value}")
    return folder


# noise, mismatch and the model

def noise_curves(folder):
    # noise figure over each band, low band first
    curves = []
    for name in ("noise_low.dat", "noise_high.dat"):
        path = Path(folder) / name
        frequency, vectors = measured(path, measure.read_wrdata, path, "frequency", ["inoise_spectrum"])
        if np.iscomplexobj(vectors["inoise_spectrum"]):
            raise RunError(f"{path}: inoise_spectrum is complex")
        curves.append((frequency, measure.noise_figure_db(vectors["inoise_spectrum"])))
    return curves


def mismatch_samples(run_folder, corner):
    folder = Path(run_folder) / "spec" / "mc"
    samples = sorted(folder.glob(f"{corner}_sample_*")) if folder.is_dir() else []
    if not samples:
        raise RunError(f"{folder}: no {corner}_sample_N run")
    figures = [measured(sample, measure.mc_figures, sample) for sample in samples]
    return {name: np.array([entry[name] for entry in figures]) for name in figures[0]}


def model_figures(log):
    # a command bench prints its figures as "name = number" into command.log
    log = Path(log)
    if not log.is_file():
        raise RunError(f"{log}: no such file")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"\s*(?:model\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise RunError(f"{log}: {name} = {text}")
        figures[name] = value
    if not figures:
        raise RunError(f"{log}: no figure printed")
    return figures


@dataclass
class ModelRun:
    corner: str
    folder: Path
    figures: dict
    plots: list


# netlists

def cells_in_netlist(path):
    # signoff heads each block of cells.spice with "* NAME", adding
    # ", extracted by TOOL" for a block simulated from its layout
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    cells = {}
    for index, line in enumerate(lines):
        match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if not match:
            continue
        name = match.group(1)
        heading = lines[index - 1].strip() if index else ""
        if not heading.startswith(f"* {name}"):
            continue
        end = next((k for k in range(index, len(lines)) if lines[k].lower().startswith(".ends")), len(lines))
        extracted = re.search(r"extracted by (\S+)", heading)
        cells[name] = {
            "extracted": extracted.group(1) if extracted else None,
            "wire_loads": "cparasitic" in "\n".join(lines[index:end]),
        }
    if not cells:
        raise RunError(f"{path}: no block heading found")
    return cells


@dataclass
class Netlists:
    kinds: dict
    cells: dict
    parasitics: str = ""

    def label(self):
        return ", ".join([f"extracted {name}" for name in self.extracted()]
                         + [f"schematic {name}" for name in self.drawn()])

    def extracted(self):
        return [name for name, cell in self.cells.items() if cell["extracted"]]

    def drawn(self):
        return [name for name, cell in self.cells.items() if not cell["extracted"]]

    def sentence(self):
        parts = []
        if self.extracted():
            tools = sorted({self.cells[name]["extracted"] for name in self.extracted()})
            kind = f" ({self.parasitics})" if self.parasitics else ""
            parts.append(f"{', '.join(self.extracted())} from its {' and '.join(tools)} extraction{kind}")
        for name in self.drawn():
            loads = " with estimated wire loads" if self.cells[name]["wire_loads"] else ""
            parts.append(f"{name} from its schematic{loads}")
        return " and ".join(parts)


def drawn_cell(configuration):
    drawn = [cell for cell in configuration.cells if "layout" in cell]
    if len(drawn) != 1:
        raise RunError(f"{configuration.path}: expected one [[cell]] with a layout, found {len(drawn)}")
    return drawn[0]


def parasitics(configuration):
    kinds = {cell.get("parasitics", "") for cell in configuration.cells if "layout" in cell}
    return ", ".join(PARASITICS[kind] for kind in sorted(kinds) if kind in PARASITICS)


# one sign-off run

class Run:
    def __init__(self, folder, configuration, report, revision, root="."):
        self.folder = Path(folder)
        self.configuration = configuration
        self.report = report
        self.revision = revision
        self.root = Path(root)

    @property
    def configuration_path(self):
        # as signoff run was given it, from the project's root
        path = self.configuration.path
        try:
            return path.resolve().relative_to(self.root.resolve()).as_posix()
        except ValueError:
            return path.as_posix()

    @property
    def version(self):
        return self.report["version"]

    @property
    def name(self):
        return self.report["name"]

    @property
    def verdict(self):
        return self.report["verdict"]

    @property
    def corners(self):
        return self.configuration.corner_names

    @cached_property
    def values(self):
        return read_values(self.folder, self.configuration)

    def bench_runs(self, bench):
        return bench_runs(self.folder, bench, self.configuration)

    def sparams_folder(self, corner, state):
        folder = sparams_folder(self.folder, corner, state)
        check_deck_corner(folder / "run.sp", self.configuration.corner(corner), {})
        return folder

    def sparams(self, corner, state):
        path = self.sparams_folder(corner, state) / "sparams.dat"
        return measured(path, four_port_network, path, f"{self.name}_{corner}_notch_{state}")

    def noise(self, corner):
        return noise_curves(self.folder / "spec" / "noise" / corner)

    def mismatch(self, corner):
        return mismatch_samples(self.folder, corner)

    def model(self):
        runs = {}
        for bench_run in self.bench_runs("model"):
            if bench_run.conditions:
                raise RunError(f"{bench_run.folder}: the model bench runs at the corner alone")
            runs[bench_run.corner] = ModelRun(
                bench_run.corner, bench_run.folder, model_figures(bench_run.folder / "command.log"),
                sorted(bench_run.folder.glob("*.png")))
        return runs

    def netlists(self, benches=None):
        benches = benches or sorted({row.bench for row in self.configuration.rows.values()})
        kinds, cells, first = {}, None, None
        for bench in benches:
            if "command" in self.configuration.benches.get(bench, {}):
                kinds[bench] = "model"
                continue
            for bench_run in self.bench_runs(bench):
                netlist = bench_run.folder / "cells.spice"
                found = cells_in_netlist(netlist)
                if cells is None:
                    cells, first = found, netlist
                elif found != cells:
                    raise RunError(f"{netlist} and {first} simulate the blocks differently")
            kinds[bench] = "extracted" if any(cell["extracted"] for cell in cells.values()) else "schematic"
        return Netlists(kinds, cells or {}, parasitics(self.configuration))


def open_run(folder, root=".", configuration="signoff/caudal_notch.toml", revision=None):
    root = Path(root)
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder}: no such folder")
    loaded = load_configuration(root / configuration, root)
    report = read_report(folder)
    if report["name"] != loaded.name:
        raise RunError(f"{folder / 'report.json'}: run of configuration {report['name']}, "
                       f"expected {loaded.name}")
    return Run(folder, loaded, report, read_revision(folder, revision), root)
