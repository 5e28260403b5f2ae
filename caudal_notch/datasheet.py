import argparse
import math
import os
import re
import shlex
import shutil
import string
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from caudal_notch import floorplan, measure, model_bench, runs, spiral, spiral_fit
from caudal_notch.measure import HIGH_BAND, LOW_BAND, NOTCH_FREQUENCY, MeasureError
from caudal_notch.runs import PORT_NAMES, REFERENCE_OHMS, RunError

TEMPLATE = Path(__file__).with_name("datasheet_template.md")
PLOT_RANGE = (0.5e9, 3e9)
PLOT_WIDTH_INCHES = 8.0
PLOT_DPI = 100
CORNER_COLOURS = ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange", "tab:brown")

# recommended total MIM area of a chip in the kit's rule MIM.gR, which the KLayout deck does not run
MIM_RULE_UM2 = 174800

# a row without a unit of its own takes the one its figure's name ends in
FIGURE_UNITS = {"_db": "dB"}

# the input pair's ground bond at bondl = 1
BOND_NH = 3

# words for the bench parameters that a row's runs set, in the order they are given
CONDITION_WORDS = {
    "notch": {0: "notch off", 1: "notch on"},
    "indq": {0: "fitted spiral losses", 1: "spiral losses halved", 2: "three quarters of the spiral losses"},
    "biased": {0: "outputs open", 1: "outputs held at vdd/2"},
    "rsheet_scale": None,
    "bond": {0: "ground bond as a wire", 1: "ground bond as the lumped package ground"},
    "bondl": None,
    "coarse": {0: "2 MHz steps to 3 GHz", 1: "20 MHz steps"},
}
SAMPLES_CONDITION = re.compile(r"^3sigma of (\d+) samples$")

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
    "cs": ("ground", "sources of the input pair, to be bonded to board ground on a pad of its own"),
}

# what the model bench prints, in the order of the model table
MODEL_FIGURES = {
    "s21_error_db": "greatest S21 difference from the extracted transistors over both bands, dB",
    "core_fit_error_pct": "greatest difference of the element model from the core's measured admittances, %",
    "id_m1_ma": "M1 drain current at the operating point, mA",
    "id_m3_ma": "M3 drain current at the operating point, mA",
    "f_stop_ghz": "stop frequency from equation 2, GHz",
    "f_pass1_ghz": "lower pass frequency from equation 3, GHz",
    "f_pass2_ghz": "upper pass frequency from equation 3, GHz",
    "f_stop_built_ghz": "stop frequency of the built tank with C_b and Ron, GHz",
    "f_pass1_built_ghz": "lower pass frequency of the built tank with the cascode node's capacitance, GHz",
    "f_pass2_built_ghz": "upper pass frequency of the built tank with the cascode node's capacitance, GHz",
    "s11_eq4_0p9ghz_db": "S11 at 0.9 GHz from equation 4, dB",
    "s11_nodal_0p9ghz_db": "S11 at 0.9 GHz from the nodal solve, dB",
    "s11_eq4_2ghz_db": "S11 at 2 GHz from equation 4, dB",
    "s11_nodal_2ghz_db": "S11 at 2 GHz from the nodal solve, dB",
    "gain_eq5_0p9ghz_db": "gain from the input to d at 0.9 GHz from equation 5, dB",
    "gain_nodal_0p9ghz_db": "gain from the input to d at 0.9 GHz from the nodal solve, dB",
    "gain_eq5_2ghz_db": "gain from the input to d at 2 GHz from equation 5, dB",
    "gain_nodal_2ghz_db": "gain from the input to d at 2 GHz from the nodal solve, dB",
    "nf_low_db": "noise figure from equation 10, greatest over 824 to 960 MHz, dB",
    "nf_high_db": "noise figure from equation 10, greatest over 1.57 to 2.5 GHz, dB",
    "iip3_dbm": "IIP3 at 2 GHz from M1's transconductance alone, dBm",
    "gain_imbalance_db": "3 sigma gain imbalance at 2 GHz from the kit's mismatch coefficients, dB",
    "phase_imbalance_deg": "3 sigma phase imbalance at 2 GHz from the kit's mismatch coefficients, deg",
}


class DatasheetError(RunError):
    pass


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
    row: runs.Row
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


def single_recorded(run, row, corner):
    recorded = recorded_value(run.values, row, corner)
    if recorded is None:
        raise DatasheetError(f"{run.folder / 'spec/values.csv'}: no single {row} value at {corner}")
    return recorded


# formatting

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def unit_of(row):
    if row.unit:
        return row.unit
    name = row.figure.split(".", 1)[-1]
    return next((unit for suffix, unit in FIGURE_UNITS.items() if name.endswith(suffix)), "")


def limit_text(row):
    unit = unit_of(row)
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == -row.maximum:
            return with_unit(f"within ±{number(row.maximum)}", unit)
        return with_unit(f"{number(row.minimum)} to {number(row.maximum)}", unit)
    if row.minimum is not None:
        return with_unit(f"at least {number(row.minimum)}", unit)
    return with_unit(f"at most {number(row.maximum)}", unit)


def parameter_words(name, value, sheet_mohm=None):
    if name not in CONDITION_WORDS:
        raise DatasheetError(f"no words for the bench parameter {name}")
    if name == "rsheet_scale":
        if sheet_mohm is None:
            raise DatasheetError("rsheet_scale needs the spirals' sheet resistance")
        return f"{value * sheet_mohm:.1f} mohm per square"
    if name == "bondl":
        if math.isclose(value, 1):
            return f"bond inductance {BOND_NH} nH"
        return f"bond inductance {abs(value - 1) * 100:.0f} % {'above' if value > 1 else 'below'} {BOND_NH} nH"
    words = CONDITION_WORDS[name].get(value)
    if words is None:
        raise DatasheetError(f"no words for {name}={value:g}")
    return words


def condition_words(condition, sheet_mohm=None):
    # "coarse=1 indq=1 notch=0" as "notch off, spiral losses halved, 20 MHz steps"
    settings = {}
    for token in condition.split():
        name, equals, text = token.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = None
        if not equals or value is None:
            raise DatasheetError(f"condition '{condition}': cannot read '{token}'")
        settings[name] = value
    order = list(CONDITION_WORDS)
    return ", ".join(parameter_words(name, settings[name], sheet_mohm)
                     for name in sorted(settings, key=lambda name: order.index(name) if name in order else -1))


def sample_spread(result, corner, condition=None):
    # a 3sigma row records mean - 3 sigma and mean + 3 sigma; the mean and 3 sigma come back from the pair
    found = sorted(value.value for value in result.values
                   if value.corner == corner and (condition is None or value.condition == condition))
    if not found:
        return None
    if len(found) != 2:
        raise DatasheetError(f"row {result.row.name} at {corner}: {len(found)} values, "
                             f"mean - 3 sigma and mean + 3 sigma expected")
    return (found[0] + found[1]) / 2, (found[1] - found[0]) / 2


def margin_text(result, sheet_mohm=None):
    worst = result.worst()
    if worst is None:
        return "not measured"
    where = [worst.corner]
    samples = SAMPLES_CONDITION.match(worst.condition)
    if result.row.statistic == "3sigma" and samples:
        mean, _ = sample_spread(result, worst.corner, worst.condition)
        where.append(f"mean {'less' if worst.value < mean else 'plus'} 3 sigma of {samples[1]} samples")
    elif worst.condition:
        where.append(condition_words(worst.condition, sheet_mohm))
    text = f"{with_unit(number(margin(result.row, worst.value)), unit_of(result.row))} at {', '.join(where)}"
    return text if result.met else f"{text}, missed"


def row_words(row, rows=()):
    # two rows that share their words are told apart by the corners they are judged at
    if not any(other.name != row.name and other.about == row.about for other in rows):
        return row.about
    return f"{row.about}, at {' and '.join(row.corners)}" if row.corners else f"{row.about}, at every corner"


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


def corner_cell(result, corner):
    if result.row.statistic == "3sigma":
        spread = sample_spread(result, corner)
        return f"{number(spread[0])} ± {number(spread[1])}" if spread else ""
    worst = result.worst(corner)
    return number(worst.value) if worst else ""


def results_table(results, corners, kinds, rows=(), sheet_mohm=None):
    header = ["Figure", "Limit", *corners, "Least margin", "Simulated"]
    lines = []
    for result in results:
        cells = [corner_cell(result, corner) for corner in corners]
        lines.append([row_words(result.row, rows), limit_text(result.row), *cells, margin_text(result, sheet_mohm),
                      kinds.get(result.row.bench, "") if result.measured else ""])
    return table(header, lines)


def biased_note(results):
    # the notch-off rows with the outputs open and held at vdd/2, where the run has both
    open_result, biased_result = results.get("notch_off"), results.get("notch_off_biased")
    if not (open_result and biased_result and open_result.measured and biased_result.measured):
        return ""
    corners = [value.corner for value in open_result.values]
    difference = 0.0
    for corner in corners:
        held = biased_result.worst(corner)
        if held is None:
            raise DatasheetError(f"row notch_off_biased has no value at {corner}, where notch_off has one")
        difference = max(difference, abs(held.value - open_result.worst(corner).value))
    if difference <= 1e-6 * max(1.0, max(abs(value.value) for value in open_result.values)):
        return ("The notch-off rows with the outputs open and held at vdd/2 read the same at every corner, "
                "because each output is DC-blocked on chip on both sides of the trap, so a mixer's bias "
                "reaches neither S3 nor the core.")
    return (f"The notch-off rows with the outputs open and held at vdd/2 differ by up to "
            f"{number(difference)} {unit_of(open_result.row)} at a corner.")


def block(lines):
    return "\n".join(lines)


def caption(run, kind):
    return (f"Run {run.name} at revision {run.revision}, signoff {run.version}, "
            f"SIGNOFF {run.verdict}. {kind}.")


# s-parameters and noise

def differential(network):
    sdd, _ = measure.mixed_mode(network.f, network.s)
    return network.f, sdd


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


def save(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=7, color="0.3")
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def in_range(frequency):
    return (frequency >= PLOT_RANGE[0]) & (frequency <= PLOT_RANGE[1])


def plot_s21(curves, corners, path, footer):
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
    save(figure, path, footer)


def plot_reflection(curves, corners, path, footer):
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
    save(figure, path, footer)


def plot_noise(curves, corners, path, footer):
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
    save(figure, path, footer)


# layout

def layout_figures(cell, core_folder, layout_log, run_report, layout_key):
    core = runs.read_report(core_folder)
    area_name = f"{cell}.area_um2"
    if area_name not in core.get("figures", {}):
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
        "version": core["version"], "name": core["name"], "revision": runs.read_revision(core_folder),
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
    for found in blocks:
        if "rfin_p" in found and "rfout_p" in found and "L1" in found:
            return found.rstrip("\n")
    raise DatasheetError(f"{readme}: no block diagram (a fenced block with rfin_p, rfout_p and L1)")


# sections, each a set of template fields

def description_fields(run, root):
    corners = run.configuration.corners
    vdd = [corner.vdd for corner in corners]
    temperature = [corner.temp for corner in corners]
    top = root / "cells/caudal_notch.spice"
    conditions = table(["Parameter", "Minimum", "Typical", "Maximum", "Unit"], [
        ["supply vdd", number(min(vdd)), "1.2", number(max(vdd)), "V"],
        ["temperature", number(min(temperature)), "27", number(max(temperature)), "°C"],
        ["reference current into iref", "", "100", "", "µA"],
        ["RF source and load, differential", "", "100", "", "ohm"],
        ["en low / high", "0", "", "vdd", "V"],
        ["ground bond of cs, inductance", "2.55", "3", "3.45", "nH"],
        ["ground bond of cs, resistance", "", "0.15", "", "ohm"],
        ["supply bonds of vdd and vss, each, inductance", "", "1", "", "nH"],
        ["supply bonds of vdd and vss, each, resistance in series", "", "0.4875", "", "ohm"],
    ])
    corner_table = table(["Corner", "MOS", "vdd", "Temperature", "Resistors, capacitors, HBT"], [
        [corner.name, corner.process, f"{number(corner.vdd)} V", f"{number(corner.temp)} °C",
         ", ".join(corner.passives[key] for key in runs.PASSIVES if key in corner.passives) or "typical"]
        for corner in corners])
    return {
        "block_diagram": block_diagram(root / "README.md"),
        "ports_table": block(ports_table(subckt_ports(top, "caudal_notch"), top)),
        "conditions_table": block(conditions),
        "corners_table": block(corner_table),
    }


def sheet_resistance_mohm(root):
    path = Path(root) / "cells/spiral_fit.spice"
    try:
        parameters = spiral.read_parameters(path)
    except spiral.SpiralTableError as error:
        raise DatasheetError(str(error)) from None
    if parameters.get("spiral_rsheet_em", 0) <= 0:
        raise DatasheetError(f"{path}: no positive spiral_rsheet_em")
    return parameters["spiral_rsheet_em"] * 1e3


def results_fields(run, netlists):
    configuration = run.configuration
    results = collect_results(configuration, run.values)
    check_against_report(results, run.report, run.folder / "report.json")
    rows = list(configuration.rows.values())
    sheet_mohm = sheet_resistance_mohm(run.root)
    specification = [result for result in results.values() if result.row.specification and not result.row.stretch]
    stretch = [result for result in results.values() if result.row.stretch]
    own = [result for result in results.values() if not result.row.specification and not result.row.stretch]

    open_rows = [(item["name"], item["pending"]) for item in run.report["checks"].get("spec", {}).get("items", [])
                 if "pending" in item]
    unmeasured = [result.row.name for result in specification + stretch if not result.measured]
    run_table = table(["Sign-off run", ""], [
        ["configuration", f"`{run.configuration_path}`, run {run.name}"],
        ["signoff version", run.version],
        ["revision", run.revision],
        ["verdict", f"SIGNOFF {run.verdict}"],
    ])
    return {
        "run_table": block(run_table),
        "configuration_path": run.configuration_path,
        "version": run.version,
        "revision": run.revision,
        "verdict": run.verdict,
        "simulated": netlists.sentence(),
        "specification_table": block(results_table(specification, run.corners, netlists.kinds, rows, sheet_mohm)),
        "stretch_table": block(results_table(stretch, run.corners, netlists.kinds, rows, sheet_mohm)),
        "own_table": block(results_table(own, run.corners, netlists.kinds, rows, sheet_mohm)),
        "biased_note": biased_note(results),
        "open_rows": "These rows are open in the run: " + "; ".join(
            f"{name} ({reason})" for name, reason in open_rows) + "." if open_rows else "",
        "unmeasured": f"Not measured in this run: {', '.join(unmeasured)}." if unmeasured else "",
    }


def response_fields(run, out, footer):
    curves, noise, notch = {}, {}, {}
    for corner in run.corners:
        curves[corner], notch[corner] = {}, {}
        for state in ("on", "off"):
            frequency, sdd = differential(run.sparams(corner, state))
            curves[corner][state] = (frequency, sdd)
            notch[corner][state] = notch_figures(frequency, measure.db20(sdd[:, 1, 0]))
        for name in ("s21_low", "s21_high", "notch"):
            agree(notch[corner]["on"][f"{name}_db"], single_recorded(run, name, corner), f"{name} at {corner}")
        recorded = recorded_value(run.values, "notch_off", corner, "notch=0")
        if recorded is not None:
            agree(notch[corner]["off"]["notch_db"], recorded, f"notch_off at {corner}")

        noise[corner] = run.noise(corner)
        for band, name in zip(noise[corner], ("nf_low", "nf_high")):
            agree(float(np.max(band[1])), single_recorded(run, name, corner), f"{name} at {corner}")

    plot_s21(curves, run.corners, out / "datasheet_s21.png", footer)
    plot_reflection(curves, run.corners, out / "datasheet_s11_s22.png", footer)
    plot_noise(noise, run.corners, out / "datasheet_nf.png", footer)
    return {"notch_table": block(notch_table(notch))}


def sweep_steps(frequency):
    # the steps of a sweep made of linear pieces, as "2 MHz steps to 3 GHz, then 20 MHz steps"
    steps = np.round(np.diff(frequency) / 1e6, 3)
    pieces = []
    start = 0
    for index in range(1, len(steps) + 1):
        if index == len(steps) or steps[index] != steps[start]:
            pieces.append((steps[start], frequency[index]))
            start = index
    words = [f"{number(step)} MHz steps to {number(end / 1e9)} GHz" for step, end in pieces[:-1]]
    words.append(f"{number(pieces[-1][0])} MHz steps" + (" above" if words else ""))
    return ", then ".join(words)


def touchstone_fields(run):
    network = run.sparams(run.corners[0], "on")
    frequency = network.f
    sweep = (f"{number(frequency[0] / 1e9)} to {number(frequency[-1] / 1e9)} GHz "
             f"in {len(frequency)} points ({sweep_steps(frequency)})")
    ports = table(["Touchstone port", "Pin", "Reference"],
                  [[str(index), f"`{name}`", f"{REFERENCE_OHMS:g} ohm"]
                   for index, name in enumerate(PORT_NAMES, start=1)])
    return {"sweep": sweep, "corner_list": ", ".join(run.corners), "touchstone_table": block(ports)}


def mismatch_line(run, row, samples):
    data = samples[row.figure.split(".", 1)[1]]
    if row.samples != len(data):
        raise DatasheetError(f"{run.folder / 'spec/mc'}: {len(data)} samples, {row.name} asks for {row.samples}")
    mean, sigma = float(np.mean(data)), float(np.std(data, ddof=1))
    low, high = mean - 3 * sigma, mean + 3 * sigma
    recorded = sorted(value.value for value in run.values if value.row == row.name)
    if len(recorded) != 2:
        raise DatasheetError(f"{run.folder / 'spec/values.csv'}: {row.name} needs two values")
    agree(low, recorded[0], f"{row.name} mean less 3 sigma", 1e-4)
    agree(high, recorded[1], f"{row.name} mean plus 3 sigma", 1e-4)
    unit = unit_of(row)
    figure = low if margin(row, low) <= margin(row, high) else high
    return [row.about, str(len(data)), with_unit(number(mean), unit), with_unit(number(sigma), unit),
            with_unit(number(3 * sigma), unit), with_unit(f"{number(low)} to {number(high)}", unit),
            with_unit(number(figure), unit), limit_text(row), with_unit(number(margin(row, figure)), unit)]


def mismatch_fields(run):
    rows = [row for row in run.configuration.rows.values() if row.samples]
    if not rows:
        raise DatasheetError(f"{run.configuration.path}: no mismatch row")
    samples = run.mismatch("typical")
    lines = [mismatch_line(run, row, samples) for row in rows]
    header = ["Figure", "Samples", "Mean", "Sigma", "3 sigma", "Mean - 3 sigma to mean + 3 sigma",
              "Row's figure", "Limit", "Least margin"]
    return {"mismatch_table": block(table(header, lines))}


def model_fields(run, out):
    by_corner = run.model()
    corners = [corner for corner in run.corners if corner in by_corner]
    for model_run in by_corner.values():
        unknown = sorted(set(model_run.figures) - set(MODEL_FIGURES))
        if unknown:
            raise DatasheetError(f"{model_run.folder / 'command.log'}: no words for {', '.join(unknown)}")
    for row in run.configuration.rows.values():
        if row.bench != "model":
            continue
        name = row.figure.split(".", 1)[1]
        for corner in corners:
            recorded = recorded_value(run.values, row.name, corner)
            if recorded is not None and name in by_corner[corner].figures:
                agree(by_corner[corner].figures[name], recorded, f"{row.name} at {corner}")

    lines = [[words, *(number(by_corner[corner].figures[name]) if name in by_corner[corner].figures else ""
                       for corner in corners)]
             for name, words in MODEL_FIGURES.items()
             if any(name in model_run.figures for model_run in by_corner.values())]

    # one plot, at typical, keeps the document small; every corner's plot stays in its run folder
    plotted = by_corner.get("typical") or by_corner[corners[0]]
    if not plotted.plots:
        raise DatasheetError(f"{plotted.folder}: the model bench wrote no plot")
    plots = []
    for picture in plotted.plots:
        suffix = "" if len(plotted.plots) == 1 else "_" + picture.stem
        target = out / f"datasheet_model_{plotted.corner}{suffix}.png"
        shutil.copyfile(picture, target)
        plots += [f"![Model against extracted S21, {plotted.corner}]({target.name})", "",
                  f"Model against the extracted transistors at {plotted.corner}. "
                  f"{caption(run, 'Model and extracted')}", ""]
    return {"model_table": block(table(["Figure", *corners], lines)), "model_plots": block(plots).rstrip("\n")}


SPIRAL_NAMES = {"l_g": "Lg", "l_s": "Ls", "l_d": "L_D", "l_1": "L1", "l_2": "L2", "l_3": "L3"}
SPIRAL_COILS = {"l_g": "lg", "l_s": "ls", "l_d": "ld", "l_1": "l1", "l_2": "l2", "l_3": "l3"}


def spiral_fields(root):
    path = root / "cells/spiral_fit.spice"
    coils_path = root / "cells/spiral_coils.spice"
    try:
        ends = spiral.sheet_resistance_ends(path)
        coils = spiral.read_coils(coils_path)
        outlines = floorplan.read_outlines(coils_path)
    except (spiral.SpiralTableError, floorplan.FloorplanError) as error:
        raise DatasheetError(str(error)) from None
    values = model_bench.lumped_inductors(root / "cells/caudal_notch.spice")
    lines = []
    lowest_q = math.inf
    for name, label in SPIRAL_NAMES.items():
        coil = SPIRAL_COILS[name]
        inductance = values[name]
        figures = spiral_fit.model_figures(spiral.coil_elements(coil, inductance, coils))
        resistance = [spiral.coil_elements(coil, inductance, coils, rsheet_scale=scale)["rdc"]
                      for scale in (ends[0], 1.0, ends[1])]
        width, height = outlines[coil]
        lowest_q = min(lowest_q, figures["q_0.9"])
        lines.append([label, number(inductance * 1e9), number(figures["l_0.9"] * 1e9), number(figures["q_0.9"]),
                      number(figures["q_2"]), number(figures["srf"] / 1e9) if figures["srf"] else "above 100",
                      " / ".join(number(value) for value in resistance),
                      f"{width * 1e6:.1f} x {height * 1e6:.1f}"])
    header = ["Spiral", "L, nH", "L at 0.9 GHz, nH", "Q at 0.9 GHz", "Q at 2 GHz", "SRF, GHz",
              "DC resistance at 7.5 / 11 / 14.5 mohm per square, ohm", "Outline, µm"]
    return {"spiral_table": block(table(header, lines)), "spiral_lowest_q": number(lowest_q),
            **floorplan_fields(root)}


def floorplan_fields(root):
    try:
        ip, wires = floorplan.read_summary(root / "cells/wire_loads.spice")
    except floorplan.FloorplanError as error:
        raise DatasheetError(str(error)) from None
    rows = table(["Figure", "Value"], [
        ["core", f"{ip[0]} x {ip[1]} µm"],
        ["IP with its twelve spirals and a {0} µm keep-out round each".format(ip[3]), f"{ip[2]} mm²"],
        ["wires to the spirals, TopMetal2", "; ".join(f"{name} {length} µm by {width} µm" for name, length, width in wires)],
    ])
    return {"floorplan_table": block(rows)}


def layout_fields(run, core_folder, layout_log, picture, out):
    cell = runs.drawn_cell(run.configuration)
    layout_key = cell["layout"].format(cell=cell["name"])
    layout = layout_figures(cell["name"], core_folder, layout_log, run.report, layout_key)
    rows = table(["Figure", "Value"], [
        ["sign-off run", f"`signoff/{layout['name']}.toml`, run {layout['name']} at revision {layout['revision']}, "
                         f"signoff {layout['version']}, SIGNOFF {layout['verdict']}"],
        ["core size", f"{layout['width']:.1f} x {layout['height']:.1f} µm"],
        ["core area", f"{layout['area']:,.0f} µm²"],
        ["MIM area", f"{layout['mim']:,.0f} µm², {100 * layout['mim'] / MIM_RULE_UM2:.0f} % "
                     f"of the {MIM_RULE_UM2:,} µm² that rule MIM.gR recommends for a whole chip"],
        ["DRC, kit's KLayout deck", "; ".join(layout["drc"])],
        ["LVS", "; ".join(layout["lvs"])],
    ])
    return {
        "cell": cell["name"],
        "layout_table": block(rows),
        "core_name": layout["name"],
        "core_version": layout["version"],
        "core_verdict": layout["verdict"],
        "core_revision": layout["revision"],
        "drc_notes": "; ".join(layout["notes"]),
        "picture": relative(picture, out),
    }


# document

def relative(path, out):
    return Path(os.path.relpath(Path(path).resolve(), Path(out).resolve())).as_posix()


def fill(text, fields, source=TEMPLATE):
    template = string.Template(text)
    if not template.is_valid():
        raise DatasheetError(f"{source}: a '$' that names no figure")
    wanted = set(template.get_identifiers())
    missing = sorted(wanted - set(fields))
    unused = sorted(set(fields) - wanted)
    if missing:
        raise DatasheetError(f"{source}: no figure for {', '.join('$' + name for name in missing)}")
    if unused:
        raise DatasheetError(f"{source}: figures {', '.join(unused)} have no place in the template")
    # an empty optional sentence leaves its blank lines behind
    return re.sub(r"\n{3,}", "\n\n", template.substitute(fields))


def build(run, out, command, root=".", core_folder=None, layout_log=None, template=TEMPLATE):
    root = Path(root)
    out = Path(out)
    core_folder = Path(core_folder) if core_folder else root / "build/signoff/lna_core"
    layout_log = Path(layout_log) if layout_log else root / "build/layout/magic.log"
    picture = root / "doc/lna_core_layout.png"
    if not picture.is_file():
        raise DatasheetError(f"{picture}: no such file")
    template = Path(template)
    if not template.is_file():
        raise DatasheetError(f"{template}: no such file")

    netlists = run.netlists()
    out.mkdir(parents=True, exist_ok=True)
    fields = {
        "command": command,
        "extracted_caption": caption(run, f"Extracted: {netlists.sentence()}"),
        **description_fields(run, root),
        **results_fields(run, netlists),
        **response_fields(run, out, caption(run, netlists.label().capitalize())),
        **touchstone_fields(run),
        **mismatch_fields(run),
        **model_fields(run, out),
        **layout_fields(run, core_folder, layout_log, picture, out),
        **spiral_fields(root),
    }
    document = out / "datasheet.md"
    document.write_text(fill(template.read_text(), fields, template))
    return document


# command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m caudal_notch.datasheet")
    parser.add_argument("run_folder", nargs="?", default="build/signoff/caudal_notch")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--revision", default=None,
                        help="revision the run was made from, where RUN_FOLDER.revision is missing")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--config", default="signoff/caudal_notch.toml")
    parser.add_argument("--core-run", default=None, help="lna_core's sign-off run folder")
    parser.add_argument("--layout-log", default=None, help="the log of make layout")
    arguments = parser.parse_args(argv)

    command = shlex.join(["python3", "-m", "caudal_notch.datasheet", *argv])
    try:
        run = runs.open_run(arguments.run_folder, arguments.root, arguments.config, arguments.revision)
        document = build(run, arguments.out, command, arguments.root, arguments.core_run, arguments.layout_log)
    except (RunError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(document)
    return 0


if __name__ == "__main__":
    sys.exit(main())
