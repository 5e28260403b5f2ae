import argparse
import csv
import json
import math
import os
import re
import shlex
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from caudal_notch import measure
from caudal_notch.measure import HIGH_BAND, LOW_BAND, NOTCH_FREQUENCY, MeasureError
from caudal_notch.touchstone import (
    TouchstoneError, configuration_files, read_sparams, sparams_folder)

PLOT_RANGE = (0.5e9, 3e9)
PLOT_WIDTH_INCHES = 8.0
PLOT_DPI = 100
CORNER_COLOURS = ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange", "tab:brown")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# recommended total MIM area of a chip in the kit's rule MIM.gR, which the KLayout deck does not run
MIM_RULE_UM2 = 174800

PORTS = {
    "rfin_p": ("input", "RF input, positive leg of the 100 ohm differential pair, DC-blocked on chip"),
    "rfin_n": ("input", "RF input, negative leg"),
    "rfout_p": ("output", "RF output, positive leg, drives 100 ohm differential, "
                "DC-blocked on chip on both sides of the trap"),
    "rfout_n": ("output", "RF output, negative leg"),
    "en": ("input", "notch enable, asserted high, CMOS level from 0 to vdd"),
    "iref": ("input", "100 µA reference current into the IP"),
    "vdd": ("supply", "1.08 to 1.32 V"),
    "vss": ("ground", "ground and substrate"),
}


class DatasheetError(Exception):
    pass


# configuration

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


def limit_number(value, source, name, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{source}: row {name} has a {key} that is not a finite number")
    return float(value)


def load_configuration(path, root="."):
    try:
        files = configuration_files(path, root)
    except TouchstoneError as error:
        raise DatasheetError(str(error)) from None

    corners, rows, cells, benches = [], {}, [], {}
    top = files[-1][0]
    for source, data in files:
        corners += data.get("corner", [])
        cells += data.get("cell", [])
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for spec in data.get("spec", []):
            name = spec.get("name")
            if not name or "figure" not in spec:
                raise DatasheetError(f"{source}: a [[spec]] row lacks its name or figure")
            if name in rows:
                raise DatasheetError(f"{source}: row {name} is defined twice")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{source}: row {name} has no limit (neither min nor max)")
            minimum = limit_number(spec["min"], source, name, "min") if "min" in spec else None
            maximum = limit_number(spec["max"], source, name, "max") if "max" in spec else None
            rows[name] = Row(
                name=name, figure=spec["figure"], minimum=minimum, maximum=maximum,
                unit=spec.get("unit", ""), about=spec.get("about", name), source=source,
                specification=source != top, stretch=bool(spec.get("stretch", False)),
                corners=spec.get("corners"), samples=spec.get("samples"),
                statistic=spec.get("statistic"))
    if not corners:
        raise DatasheetError(f"{path}: the configuration names no corner")
    return Configuration(path=Path(path), files=[source for source, _ in files], corners=corners,
                         rows=rows, cells=cells, benches=benches)


# values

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


def read_values(run_folder, configuration):
    path = Path(run_folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    corner_names = [corner["name"] for corner in configuration.corners]
    limits = ", ".join(str(source) for source in configuration.files)

    values = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header is {header}, expected {VALUES_HEADER}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            name, where, text, unit, netlist = fields
            row = configuration.rows.get(name)
            if row is None:
                raise DatasheetError(f"{path}:{number}: row {name} has no limit in {limits}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value of {name} is {text}")
            if row.unit and unit != row.unit:
                raise DatasheetError(f"{path}:{number}: unit '{unit}' of {name}, expected '{row.unit}'")
            corner, condition = split_where(where, corner_names)
            if corner is None:
                raise DatasheetError(f"{path}:{number}: '{where}' names no corner of {configuration.path}")
            values.append(Value(name, corner, condition, value, unit, netlist))
    return values


# margins

def margin(row, value):
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins)


@dataclass
class Result:
    row: Row
    values: list = field(default_factory=list)

    def worst(self, corner=None):
        chosen = [value for value in self.values if corner is None or value.corner == corner]
        if not chosen:
            return None
        return min(chosen, key=lambda value: margin(self.row, value.value))

    @property
    def measured(self):
        return bool(self.values)

    @property
    def met(self):
        return self.measured and margin(self.row, self.worst().value) >= 0


def collect_results(configuration, values):
    results = {name: Result(row) for name, row in configuration.rows.items()}
    for value in values:
        results[value.row].values.append(value)
    return results


def check_against_report(results, report, path):
    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    for name, result in results.items():
        item = items.get(name)
        if item is None or not result.measured:
            continue
        if (item["status"] == "pass") != result.met:
            raise DatasheetError(
                f"{path}: row {name} is '{item['status']}' in the report, but its values "
                f"give a least margin of {margin(result.row, result.worst().value):.6g}")


# formatting

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == -row.maximum:
            return with_unit(f"within ±{number(row.maximum)}", row.unit)
        return with_unit(f"{number(row.minimum)} to {number(row.maximum)}", row.unit)
    if row.minimum is not None:
        return with_unit(f"at least {number(row.minimum)}", row.unit)
    return with_unit(f"at most {number(row.maximum)}", row.unit)


def margin_text(result):
    worst = result.worst()
    if worst is None:
        return "not measured"
    where = worst.corner + (f", {worst.condition}" if worst.condition else "")
    text = f"{with_unit(number(margin(result.row, worst.value)), result.row.unit)} at {where}"
    return text if result.met else f"{text}, missed"


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


def results_table(results, corners, kinds):
    header = ["Figure", "Limit", *corners, "Least margin", "Simulated"]
    lines = []
    for result in results:
        cells = []
        for corner in corners:
            worst = result.worst(corner)
            cells.append(number(worst.value) if worst else "")
        lines.append([result.row.about, limit_text(result.row), *cells, margin_text(result),
                      kinds.get(result.row.bench, "") if result.measured else ""])
    return table(header, lines)


# what was simulated

def cells_in_netlist(path):
    # signoff heads each block of cells.spice with "* NAME", adding
    # ", extracted by TOOL" for a block simulated from its layout
    lines = Path(path).read_text().splitlines()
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
        body = "\n".join(lines[index:end])
        extracted = re.search(r"extracted by (\S+)", heading)
        cells[name] = {
            "extracted": extracted.group(1) if extracted else None,
            "wire_loads": "cparasitic" in body,
        }
    return cells


@dataclass
class Netlists:
    kinds: dict
    cells: dict


def bench_netlists(run_folder, benches):
    spec = Path(run_folder) / "spec"
    kinds, cells = {}, None
    for bench in benches:
        folder = spec / bench
        if not folder.is_dir():
            continue
        if bench == "model":
            kinds[bench] = "model"
            continue
        runs = sorted(path for path in folder.iterdir() if path.is_dir())
        if not runs:
            raise DatasheetError(f"{folder}: no run folder")
        for run in runs:
            netlist = run / "cells.spice"
            if not netlist.is_file():
                raise DatasheetError(f"{netlist}: no such file")
            found = cells_in_netlist(netlist)
            if not found:
                raise DatasheetError(f"{netlist}: no block heading found")
            if cells is None:
                cells, first = found, netlist
            elif found != cells:
                raise DatasheetError(f"{netlist} and {first} simulate the blocks differently")
        kinds[bench] = "extracted" if any(cell["extracted"] for cell in cells.values()) else "schematic"
    return Netlists(kinds, cells or {})


def netlist_label(netlists):
    extracted = [name for name, cell in netlists.cells.items() if cell["extracted"]]
    drawn = [name for name, cell in netlists.cells.items() if not cell["extracted"]]
    parts = [f"extracted {name}" for name in extracted] + [f"schematic {name}" for name in drawn]
    return ", ".join(parts)


def netlist_sentence(netlists, parasitics):
    extracted = [name for name, cell in netlists.cells.items() if cell["extracted"]]
    drawn = [name for name, cell in netlists.cells.items() if not cell["extracted"]]
    parts = []
    if extracted:
        tools = sorted({netlists.cells[name]["extracted"] for name in extracted})
        kind = f" ({parasitics})" if parasitics else ""
        parts.append(f"{', '.join(extracted)} from its {' and '.join(tools)} extraction{kind}")
    for name in drawn:
        loads = " with estimated wire loads" if netlists.cells[name]["wire_loads"] else ""
        parts.append(f"{name} from its schematic{loads}")
    return " and ".join(parts)


# run identity

@dataclass
class Run:
    folder: Path
    report: dict
    revision: str

    @property
    def version(self):
        return self.report["version"]

    @property
    def name(self):
        return self.report["name"]

    @property
    def verdict(self):
        return self.report["verdict"]

    def caption(self, kind):
        return (f"Run {self.name} at revision {self.revision}, signoff {self.version}, "
                f"SIGNOFF {self.verdict}. {kind}.")


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("version", "name", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    return report


def agree(computed, recorded, what, tolerance=1e-3):
    # values.csv keeps six significant digits
    if abs(computed - recorded) > tolerance * max(1.0, abs(recorded)):
        raise DatasheetError(f"{what}: {computed:.6g} from the data file, {recorded:.6g} in values.csv")


def recorded_value(values, row, corner, condition=""):
    found = [value.value for value in values
             if value.row == row and value.corner == corner and value.condition == condition]
    if len(found) != 1:
        return None
    return found[0]


# s-parameters and noise

def differential(folder):
    frequency, s = read_sparams(folder)
    sdd, _ = measure.mixed_mode(frequency, s)
    return frequency, sdd


def notch_figures(frequency, s21_db):
    return {
        "s21_low_db": measure.band_min(frequency, s21_db, LOW_BAND),
        "s21_high_db": measure.band_min(frequency, s21_db, HIGH_BAND),
        "s21_notch_db": measure.value_at(frequency, s21_db, NOTCH_FREQUENCY),
        "notch_db": measure.notch_depth(frequency, s21_db),
        "notch_minimum_ghz": measure.minimum_frequency(frequency, s21_db) / 1e9,
    }


def notch_table(figures_by_corner):
    header = ["Corner", "Notch", "S21, 824 to 960 MHz", "S21, 1.57 to 2.5 GHz",
              "S21 at 1.25 GHz", "Notch depth", "Least S21 in 1.0 to 1.5 GHz at"]
    lines = []
    for corner, states in figures_by_corner.items():
        for state, figures in states.items():
            lines.append([
                corner, state,
                f"{figures['s21_low_db']:.2f} dB", f"{figures['s21_high_db']:.2f} dB",
                f"{figures['s21_notch_db']:.2f} dB", f"{figures['notch_db']:.2f} dB",
                f"{figures['notch_minimum_ghz']:.3f} GHz" if state == "on" else ""])
    return table(header, lines)


def noise_curves(folder):
    curves = []
    for name in ("noise_low.dat", "noise_high.dat"):
        frequency, vectors = measure.read_wrdata(Path(folder) / name, "frequency", ["inoise_spectrum"])
        if np.iscomplexobj(vectors["inoise_spectrum"]):
            raise DatasheetError(f"{Path(folder) / name}: inoise_spectrum is complex")
        curves.append((frequency, measure.noise_figure_db(vectors["inoise_spectrum"])))
    return curves


# plots

def new_figure(rows=1, columns=1, height=4.2, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(PLOT_WIDTH_INCHES, height), dpi=PLOT_DPI, **options)
    return figure, axes


def mark_bands(axis, notch=True):
    for low, high in (LOW_BAND, HIGH_BAND):
        axis.axvspan(low / 1e9, high / 1e9, color="0.92", zorder=0)
    if notch:
        axis.axvline(NOTCH_FREQUENCY / 1e9, color="0.4", linestyle=":", linewidth=1)


def limit_segments(axis, level, bands=(LOW_BAND, HIGH_BAND)):
    for low, high in bands:
        axis.plot([low / 1e9, high / 1e9], [level, level], color="black", linewidth=1.2)


def save(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def in_range(frequency):
    return (frequency >= PLOT_RANGE[0]) & (frequency <= PLOT_RANGE[1])


def plot_s21(curves, corners, path, caption):
    figure, axis = new_figure(height=4.8)
    mark_bands(axis)
    for colour, corner in zip(CORNER_COLOURS, corners):
        for state, style in (("on", "-"), ("off", "--")):
            frequency, sdd = curves[corner][state]
            keep = in_range(frequency)
            axis.plot(frequency[keep] / 1e9, measure.db20(sdd[keep, 1, 0]), style, color=colour,
                      linewidth=1.1, label=f"{corner}, notch {state}")
    limit_segments(axis, 9)
    axis.set_xlim(PLOT_RANGE[0] / 1e9, PLOT_RANGE[1] / 1e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential S21 (dB)")
    axis.grid(alpha=0.3)
    figure.legend(*axis.get_legend_handles_labels(), fontsize=7, ncol=4, loc="lower center",
                  bbox_to_anchor=(0.5, 0.05))
    figure.subplots_adjust(left=0.08, right=0.98, top=0.97, bottom=0.26)
    save(figure, path, caption)


def plot_reflection(curves, corners, path, caption):
    figure, axes = new_figure(1, 2, height=4.8, sharey=True)
    for axis, (index, label, level) in zip(axes, ((0, "S11", -7), (1, "S22", -10))):
        mark_bands(axis)
        for colour, corner in zip(CORNER_COLOURS, corners):
            for state, style in (("on", "-"), ("off", "--")):
                frequency, sdd = curves[corner][state]
                keep = in_range(frequency)
                axis.plot(frequency[keep] / 1e9, measure.db20(sdd[keep, index, index]), style,
                          color=colour, linewidth=1.0, label=f"{corner}, notch {state}")
        limit_segments(axis, level)
        axis.set_xlim(PLOT_RANGE[0] / 1e9, PLOT_RANGE[1] / 1e9)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(f"differential {label} (dB)", fontsize=9)
        axis.grid(alpha=0.3)
    figure.legend(*axes[0].get_legend_handles_labels(), fontsize=7, ncol=4, loc="lower center",
                  bbox_to_anchor=(0.5, 0.05))
    figure.subplots_adjust(left=0.08, right=0.98, top=0.94, bottom=0.26, wspace=0.08)
    save(figure, path, caption)


def plot_noise(curves, corners, path, caption):
    figure, axes = new_figure(1, 2, sharey=True, width_ratios=(1, 2))
    for band_index, (axis, title) in enumerate(zip(axes, ("824 to 960 MHz", "1.57 to 2.5 GHz"))):
        for colour, corner in zip(CORNER_COLOURS, corners):
            frequency, nf = curves[corner][band_index]
            axis.plot(frequency / 1e9, nf, color=colour, linewidth=1.2, label=corner)
        axis.axhline(5, color="black", linewidth=1.2)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("noise figure (dB)")
    axes[1].legend(fontsize=7)
    figure.subplots_adjust(left=0.08, right=0.98, top=0.93, bottom=0.17, wspace=0.08)
    save(figure, path, caption)


# mismatch

def mismatch_samples(run_folder, corner):
    folder = Path(run_folder) / "spec" / "mc"
    samples = sorted(folder.glob(f"{corner}_sample_*")) if folder.is_dir() else []
    if not samples:
        raise DatasheetError(f"{folder}: no {corner}_sample_N run")
    figures = [measure.mc_figures(sample) for sample in samples]
    return {name: np.array([entry[name] for entry in figures]) for name in figures[0]}


# model

def model_figures(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"\s*(?:model\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise DatasheetError(f"{log}: {name} = {text}")
        figures[name] = value
    if not figures:
        raise DatasheetError(f"{log}: no figure printed")
    return figures


# layout

def layout_figures(cell, core_folder, layout_log, run_report, layout_key):
    core = read_report(core_folder)
    area_name = f"{cell}.area_um2"
    if area_name not in core["figures"]:
        raise DatasheetError(f"{Path(core_folder) / 'report.json'}: no figure {area_name}")
    core_hash = core.get("inputs", {}).get(layout_key)
    run_hash = run_report.get("inputs", {}).get(layout_key)
    if core_hash is None or core_hash != run_hash:
        raise DatasheetError(
            f"{Path(core_folder) / 'report.json'}: {layout_key} differs from the one the circuit's run used")

    layout_log = Path(layout_log)
    if not layout_log.is_file():
        raise DatasheetError(f"{layout_log}: no such file")
    match = None
    for line in layout_log.read_text(errors="replace").splitlines():
        found = re.match(rf"{re.escape(cell)}: ([\d.]+) x ([\d.]+) um, MIM ([\d.]+) um2", line)
        if found:
            match = found
    if match is None:
        raise DatasheetError(f"{layout_log}: no '{cell}: W x H um, MIM A um2' line")
    width, height, mim = (float(text) for text in match.groups())
    area = core["figures"][area_name]
    if abs(width * height - area) > 1e-3 * area:
        raise DatasheetError(
            f"{layout_log}: {width} x {height} um does not give the {area:.6g} um2 "
            f"of {Path(core_folder) / 'report.json'}")

    checks = core["checks"]
    return {
        "width": width, "height": height, "area": area, "mim": mim, "verdict": core["verdict"],
        "version": core["version"], "name": core["name"],
        "drc": [item["text"] for item in checks.get("drc", {}).get("items", [])],
        "lvs": [item["text"] for item in checks.get("lvs", {}).get("items", [])],
        "notes": checks.get("drc", {}).get("notes", []),
    }


# ports

def subckt_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise DatasheetError(f"{path}: no .subckt {name}")


def ports_table(ports, path):
    unknown = [port for port in ports if port not in PORTS]
    missing = [port for port in PORTS if port not in ports]
    if unknown or missing:
        raise DatasheetError(
            f"{path}: ports differ from the datasheet's list "
            f"(not described: {', '.join(unknown) or 'none'}; not on the subckt: {', '.join(missing) or 'none'})")
    return table(["Port", "Direction", "Description"],
                 [[f"`{port}`", *PORTS[port]] for port in ports])


def block_diagram(readme):
    readme = Path(readme)
    if not readme.is_file():
        raise DatasheetError(f"{readme}: no such file")
    blocks = re.findall(r"^```\n(.*?)^```", readme.read_text(), re.MULTILINE | re.DOTALL)
    for block in blocks:
        if "rfin_p" in block and "rfout_p" in block and "L1" in block:
            return block.rstrip("\n")
    raise DatasheetError(f"{readme}: no block diagram (a fenced block with rfin_p, rfout_p and L1)")


# document

def relative(path, out):
    return Path(os.path.relpath(Path(path).resolve(), Path(out).resolve())).as_posix()


def build(run_folder, out, revision, command, root=".", core_folder=None, layout_log=None):
    root = Path(root)
    run_folder = Path(run_folder)
    out = Path(out)
    core_folder = Path(core_folder) if core_folder else root / "build/signoff/lna_core"
    layout_log = Path(layout_log) if layout_log else root / "build/layout/magic.log"
    picture = root / "doc/lna_core_layout.png"
    if not picture.is_file():
        raise DatasheetError(f"{picture}: no such file")

    configuration = load_configuration(root / "signoff/caudal_notch.toml", root)
    report = read_report(run_folder)
    if report["name"] != configuration.path.stem:
        raise DatasheetError(
            f"{run_folder / 'report.json'}: run of configuration {report['name']}, "
            f"expected {configuration.path.stem}")
    run = Run(run_folder, report, revision)
    corners = [corner["name"] for corner in configuration.corners]
    values = read_values(run_folder, configuration)
    results = collect_results(configuration, values)
    check_against_report(results, report, run_folder / "report.json")
    netlists = bench_netlists(run_folder, sorted({row.bench for row in configuration.rows.values()}))
    drawn = [cell for cell in configuration.cells if "layout" in cell]
    if len(drawn) != 1:
        raise DatasheetError(f"{configuration.path}: expected one [[cell]] with a layout, found {len(drawn)}")
    cell = drawn[0]
    parasitics = {"c": "capacitance only", "rc": "resistance and capacitance"}.get(cell.get("parasitics", ""), "")
    simulated = netlist_sentence(netlists, parasitics)
    extracted_caption = run.caption(f"Extracted: {simulated}")
    footer = run.caption(netlist_label(netlists).capitalize())

    out.mkdir(parents=True, exist_ok=True)
    text = []

    def add(*lines):
        text.extend(lines)

    # header and description
    add(f"<!-- Generated by `{command}`. Do not edit by hand: change caudal_notch/datasheet.py and run it again. -->",
        "",
        "# caudal-notch datasheet",
        "",
        "caudal-notch is a differential selective-feedback low-noise amplifier for IHP SG13G2 at 1.2 V. "
        "One front end covers 824 to 960 MHz and 1.57 to 2.5 GHz with at least 9 dB of gain, "
        "and a notch at 1.25 GHz, switched by the `en` pin, rejects blockers in the gap between the bands. "
        "The technique is that of \"A Selective Feedback LNA Using Notch Filter in 0.18 µm CMOS\" "
        "(Journal of the Institute of Electronics Engineers of Korea, 2009, Section II).",
        "",
        "Each side is a cascoded, inductively degenerated common-source stage (M1, M2) with an R_D ∥ L_D load, "
        "followed by a source follower (M3, with the sink M4). The feedback resistor Rf returns from the follower "
        "to the gate of M1 through a DC block and sets the 50 ohm match together with Lg, Cex and Ls. "
        "A double-peak, single-notch tank (L1, L2, C1) joins the two cascode nodes through the enable switch S "
        "at the differential virtual ground. A trap L3 ∥ C3 in series with each output deepens the notch "
        "outside the loop, and the switch S3 shorts it when the notch is off. lna_bias sets the gate, cascode "
        "and sink bias from the 100 µA reference current.",
        "",
        "## Block diagram",
        "",
        "The n side mirrors the p side.",
        "",
        "```",
        block_diagram(root / "README.md"),
        "```",
        "")

    # ports and conditions
    top = root / "cells/caudal_notch.spice"
    add("## Ports", "", *ports_table(subckt_ports(top, "caudal_notch"), top), "")

    vdd = [float(corner["vdd"]) for corner in configuration.corners]
    temperature = [float(corner["temp"]) for corner in configuration.corners]
    add("## Operating conditions",
        "",
        *table(["Parameter", "Minimum", "Typical", "Maximum", "Unit"], [
            ["supply vdd", number(min(vdd)), "1.2", number(max(vdd)), "V"],
            ["temperature", number(min(temperature)), "27", number(max(temperature)), "°C"],
            ["reference current into iref", "", "100", "", "µA"],
            ["RF source and load, differential", "", "100", "", "ohm"],
            ["en low / high", "0", "", "vdd", "V"],
        ]),
        "",
        "There is no trim, so every figure is untrimmed. Rows hold with the notch enabled unless they say "
        "otherwise. The testbenches feed vdd and vss through 1 nH bond wires and take the reference current "
        "from a board source. The corners are:",
        "",
        *table(["Corner", "MOS", "vdd", "Temperature", "Resistors, capacitors, HBT"], [
            [corner["name"], corner["process"], f"{number(float(corner['vdd']))} V",
             f"{number(float(corner['temp']))} °C",
             ", ".join(corner[key] for key in ("res", "cap", "hbt") if key in corner) or "typical"]
            for corner in configuration.corners]),
        "")

    # results
    kind_legend = (f"Extracted means {simulated}. signoff labels these rows \"schematic\" in its values "
                   "file because lna_bias is not drawn. Model means the Python model of the design.")
    open_rows = [(item["name"], item["pending"]) for item in report["checks"]["spec"]["items"]
                 if "pending" in item]
    add("## Results",
        "",
        f"The results come from `signoff run {configuration.path.relative_to(root).as_posix()}` "
        f"(signoff {run.version}) at revision {revision}, which ended SIGNOFF {run.verdict}. "
        f"{kind_legend} Each corner column holds the worst value at that corner, over the notch states "
        "and inductor loss models that the row names. A margin is positive when the limit is met. "
        "The limits in the first two tables are the specification's, and the last table holds rows "
        "of the project's own.",
        "")
    specification = [result for result in results.values() if result.row.specification and not result.row.stretch]
    stretch = [result for result in results.values() if result.row.stretch]
    own = [result for result in results.values() if not result.row.specification and not result.row.stretch]
    add(*results_table(specification, corners, netlists.kinds), "")
    unmeasured = [result.row.name for result in specification + stretch if not result.measured]
    if open_rows:
        add("These rows are open in the run: " + "; ".join(
            f"{name} ({reason})" for name, reason in open_rows) + ".", "")
    add("The stretch rows gate nothing.", "", *results_table(stretch, corners, netlists.kinds), "")
    if unmeasured:
        add(f"Not measured in this run: {', '.join(unmeasured)}.", "")
    add("The project holds the circuit to these rows of its own as well.", "",
        *results_table(own, corners, netlists.kinds), "")

    # frequency response
    curves = {}
    noise = {}
    notch = {}
    for corner in corners:
        curves[corner] = {}
        notch[corner] = {}
        for state in ("on", "off"):
            folder = sparams_folder(run_folder, corner, state)
            frequency, sdd = differential(folder)
            curves[corner][state] = (frequency, sdd)
            notch[corner][state] = notch_figures(frequency, measure.db20(sdd[:, 1, 0]))
        for name in ("s21_low", "s21_high", "notch"):
            recorded = recorded_value(values, name, corner)
            if recorded is None:
                raise DatasheetError(f"{run_folder / 'spec/values.csv'}: no single {name} value at {corner}")
            agree(notch[corner]["on"][f"{name}_db"], recorded, f"{name} at {corner}")
        recorded = recorded_value(values, "notch_off", corner, "notch=0")
        if recorded is not None:
            agree(notch[corner]["off"]["notch_db"], recorded, f"notch_off at {corner}")

        noise_folder = run_folder / "spec" / "noise" / corner
        noise[corner] = noise_curves(noise_folder)
        for band, name in zip(noise[corner], ("nf_low", "nf_high")):
            recorded = recorded_value(values, name, corner)
            if recorded is None:
                raise DatasheetError(f"{run_folder / 'spec/values.csv'}: no single {name} value at {corner}")
            agree(float(np.max(band[1])), recorded, f"{name} at {corner}")

    plot_s21(curves, corners, out / "datasheet_s21.png", footer)
    plot_reflection(curves, corners, out / "datasheet_s11_s22.png", footer)
    plot_noise(noise, corners, out / "datasheet_nf.png", footer)
    add("## Frequency response",
        "",
        "The S-parameters are differential, from four single-ended 50 ohm ports converted to mixed mode. "
        "The shaded spans are the two bands and the dotted line marks 1.25 GHz. Solid lines are with the "
        "notch on and dashed lines with it off. The black segments are the limits.",
        "",
        "![Differential S21, notch on and off](datasheet_s21.png)",
        "",
        f"Figure 1. Differential S21 from 0.5 to 3 GHz at every corner. {extracted_caption}",
        "",
        "![Differential S11 and S22](datasheet_s11_s22.png)",
        "",
        f"Figure 2. Differential S11 and S22 at every corner. The S22 limit is a stretch row. {extracted_caption}",
        "",
        "![Noise figure](datasheet_nf.png)",
        "",
        "Figure 3. Noise figure over both bands, notch on, from `.noise` with a noiseless 100 ohm differential "
        f"source and noiseless loads, referred to 290 K. {extracted_caption}",
        "")

    # notch
    add("## Notch on and off",
        "",
        "Notch depth is the least S21 over both bands less S21 at 1.25 GHz. With `en` low the notch is off, "
        "S is open and S3 shorts the output trap. The S21 minimum between 1.0 and 1.5 GHz is placed by a "
        "parabola through the least sweep point and its neighbours. "
        f"{extracted_caption}",
        "",
        *notch_table(notch),
        "",
        "The transient rows in the results (enable) switch `en` while the tones run at 0.9, 1.25 and 2 GHz.",
        "")

    # mismatch
    mismatch_rows = [row for row in configuration.rows.values() if row.samples]
    if mismatch_rows:
        lines = []
        for row in mismatch_rows:
            data = mismatch_samples(run_folder, "typical")[row.figure.split(".", 1)[1]]
            if row.samples != len(data):
                raise DatasheetError(
                    f"{run_folder / 'spec/mc'}: {len(data)} samples, {row.name} asks for {row.samples}")
            mean, sigma = float(np.mean(data)), float(np.std(data, ddof=1))
            low, high = mean - 3 * sigma, mean + 3 * sigma
            recorded = sorted(value.value for value in values if value.row == row.name)
            if len(recorded) != 2:
                raise DatasheetError(f"{run_folder / 'spec/values.csv'}: {row.name} needs two values")
            agree(low, recorded[0], f"{row.name} mean less 3 sigma", 1e-4)
            agree(high, recorded[1], f"{row.name} mean plus 3 sigma", 1e-4)
            worst = min(margin(row, low), margin(row, high))
            lines.append([row.about, str(len(data)), number(mean), number(sigma),
                          f"{number(low)} to {number(high)}", limit_text(row), with_unit(number(worst), row.unit)])
        add("## Mismatch",
            "",
            "Gain and phase imbalance between the outputs are taken at 2 GHz from an AC run of the whole "
            "circuit, one fixed-seed mismatch sample a run, at typical. The sample standard deviation is used. "
            f"{extracted_caption}",
            "",
            *table(["Figure", "Samples", "Mean", "Sigma", "Mean ± 3 sigma", "Limit", "Least margin"], lines),
            "")

    # model
    add("## Model", "")
    model_folder = run_folder / "spec" / "model"
    if not model_folder.is_dir():
        add("This run has no model bench, so the model's figures and its S21 against the extracted "
            "transistors are not shown.", "")
    else:
        runs = sorted(path for path in model_folder.iterdir() if path.is_dir())
        if not runs:
            raise DatasheetError(f"{model_folder}: no run folder")
        # a command bench prints its figures into command.log
        by_run = {path.name: model_figures(path / "command.log") for path in runs}
        names = sorted({name for figures in by_run.values() for name in figures})
        add("The model implements the equations of the published paper (Section II) with element values "
            "measured on the extracted core at each corner, and solves the differential half circuit "
            "by nodal analysis. The measured elements of each corner are in the run's "
            "spec/model/CORNER folder.",
            "",
            *table(["Figure", *by_run], [
                [name, *(number(figures[name]) if name in figures else "" for figures in by_run.values())]
                for name in names]),
            "")
        add("The model's IIP3 is that of M1's transconductance alone, inside the input network. A two-tone "
            "transient of the whole circuit at typical, run outside CI and recorded in doc/runs.rst, "
            "reads a lower intercept for the transistors, as every stage adds to it; both figures are "
            "given there.",
            "")
        # one plot, at typical, keeps the document small; every corner's plot stays in its run folder
        plotted = [path for path in runs if path.name == "typical"] or runs[:1]
        for index, path in enumerate(plotted):
            pictures = sorted(path.glob("*.png"))
            if not pictures:
                raise DatasheetError(f"{path}: the model bench wrote no plot")
            for picture_path in pictures:
                target = out / f"datasheet_model_{path.name}" \
                    f"{'' if len(pictures) == 1 else '_' + picture_path.stem}.png"
                shutil.copyfile(picture_path, target)
                add(f"![Model against extracted S21, {path.name}]({target.name})", "",
                    f"Model against the extracted transistors at {path.name}. "
                    f"{run.caption('Model and extracted')}", "")

    # layout
    layout_key = cell["layout"].format(cell=cell["name"])
    layout = layout_figures(cell["name"], core_folder, layout_log, report, layout_key)
    add("## Layout",
        "",
        f"The drawn core, {cell['name']}, runs from the input DC blocks through the output buffers and holds "
        "the input stage, the tank capacitors and switch, the output buffers with the trap capacitors and "
        "switches, and the supply decoupling. It is drawn in Magic from the kit's device generators, "
        "with common-centroid input pairs. lna_bias is not drawn.",
        "",
        *table(["Figure", "Value"], [
            ["core size", f"{layout['width']:.1f} x {layout['height']:.1f} µm"],
            ["core area", f"{layout['area']:,.0f} µm²"],
            ["MIM area", f"{layout['mim']:,.0f} µm², {100 * layout['mim'] / MIM_RULE_UM2:.0f} % "
                         f"of the {MIM_RULE_UM2:,} µm² that rule MIM.gR recommends for a whole chip"],
            ["DRC, kit's KLayout deck", "; ".join(layout["drc"])],
            ["LVS", "; ".join(layout["lvs"])],
        ]),
        "",
        f"From `signoff run signoff/{layout['name']}.toml` (signoff {layout['version']}), which ended "
        f"SIGNOFF {layout['verdict']} on the same GDS as the results above, and the layout step's log. "
        f"Rule MIM.gR is not run by the kit's deck. Notes of the DRC run: {'; '.join(layout['notes'])}.",
        "",
        f"![{cell['name']} layout]({relative(picture, out)})",
        "",
        f"Figure 4. {cell['name']} as drawn. The picture is made by `make picture` from the built GDS.",
        "")

    # published design
    add("## Changes from the published design",
        "",
        "The published design is single-ended, in a 0.18 µm CMOS process at 1.8 V, and selects its notch "
        "with an external bias voltage (Section II.1). This design changes it as follows:",
        "",
        "- sg13_lv MOS devices run at the lower supply of 1.2 V.",
        "- The signal path is differential, so device matching sets even-order rejection ahead of a "
        "subsampling mixer.",
        "- The `en` pin drives a MOS switch S across the tank at the differential virtual ground, in place "
        "of the external bias that selected the notch.",
        "- A trap L3 ∥ C3 with its switch S3 is placed in series with each output to deepen the notch, "
        "and the output is DC-blocked on both sides of it.",
        "",
        "The published chip measured 13 dB and 11.5 dB of S21 in the two bands, S11 and S22 below -10 dB "
        "and 15 mW from 1.8 V, with a post-layout NF of 3.8 to 4.8 dB and 3.4 to 4.2 dB (Section II.3, "
        "Table 1).",
        "")

    # exclusions
    add("## Not included",
        "",
        "- Pads and ESD protection are not part of the IP and are not simulated.",
        "- The inductors (Lg, Ls, the common-mode L_cm, L_D, L1, L2, L3) and the 1 nH package ground of the "
        "input pair are lumped models with a Q of 8 at 0.9 and 2.0 GHz, placed outside the drawn core. "
        "Magic extracts no inductance.",
        "- lna_bias is simulated from its schematic with estimated wire loads.",
        "- Antenna and density rules are not run on the core.",
        "- Noise comes from ngspice `.noise`. Linearity (IIP3) is a row of the model only.",
        "")

    document = out / "datasheet.md"
    document.write_text("\n".join(text))
    return document


# command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m caudal_notch.datasheet")
    parser.add_argument("run_folder", nargs="?", default="build/signoff/caudal_notch")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--revision", required=True, help="revision the run was made from")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--core-run", default=None, help="lna_core's sign-off run folder")
    parser.add_argument("--layout-log", default=None, help="the log of make layout")
    arguments = parser.parse_args(argv)

    command = shlex.join(["python3", "-m", "caudal_notch.datasheet", *argv])
    try:
        document = build(arguments.run_folder, arguments.out, arguments.revision, command,
                         arguments.root, arguments.core_run, arguments.layout_log)
    except (DatasheetError, TouchstoneError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(document)
    return 0


if __name__ == "__main__":
    sys.exit(main())
