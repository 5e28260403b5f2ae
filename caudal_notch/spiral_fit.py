import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from caudal_notch import spiral

Z0 = 50.0
BAND_HZ = (0.9e9, 2.0e9)
SHUNT_FROM_HZ = 0.3e9
SERIES_BELOW_RESONANCE = 0.8
COLUMN = re.compile(r"^(\|S\[(\d)\]\[(\d)\]\| \(dB\)|arg\(S\[(\d)\]\[(\d)\]\) \(deg\.\))$")
SERIES = ("l", "rdc", "lx", "rx", "cb")


class SpiralFitError(ValueError):
    pass


def read_sparameters(path):
    path = Path(path)
    if not path.is_file():
        raise SpiralFitError(f"{path}: no S-parameters")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiralFitError(f"{path}: no data")
    header = [name.strip() for name in lines[0].split(",")]
    if not header[0].startswith("f (GHz)"):
        raise SpiralFitError(f"{path}: first column is not f (GHz): {header[0]!r}")
    columns = {}
    for index, name in enumerate(header[1:], 1):
        match = COLUMN.match(name)
        if not match:
            raise SpiralFitError(f"{path}: unknown column {name!r}")
        if match.group(2):
            columns[("db", int(match.group(2)), int(match.group(3)))] = index
        else:
            columns[("deg", int(match.group(4)), int(match.group(5)))] = index
    for kind in ("db", "deg"):
        for row in (1, 2):
            for column in (1, 2):
                if (kind, row, column) not in columns:
                    raise SpiralFitError(f"{path}: column of S{row}{column} ({kind}) is missing")

    try:
        data = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise SpiralFitError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SpiralFitError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise SpiralFitError(f"{path}: a value is not finite")
    frequency = data[:, 0] * 1e9
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SpiralFitError(f"{path}: frequencies do not rise from above zero")

    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            magnitude = 10 ** (data[:, columns[("db", row, column)]] / 20)
            phase = np.radians(data[:, columns[("deg", row, column)]])
            s[:, row - 1, column - 1] = magnitude * np.exp(1j * phase)
    return frequency, s


def s_to_y(s, z0=Z0):
    identity = np.eye(2)
    return np.linalg.solve(identity + s, identity - s) / z0


def y_to_s(y, z0=Z0):
    identity = np.eye(2)
    return np.linalg.solve(identity + z0 * y, identity - z0 * y)


def branches(y):
    branch = -(y[:, 0, 1] + y[:, 1, 0]) / 2
    shunt = (y[:, 0, 0] + y[:, 0, 1] + y[:, 1, 1] + y[:, 1, 0]) / 2
    return branch, shunt


def series_values(parameters):
    inductance, rdc, lx, rx, cb = parameters
    return {"l0": inductance - lx, "rdc": rdc, "lx": lx, "rx": rx, "cb": cb}


def fit_series(frequency, branch):
    # a lumped branch cannot follow a coil through its own resonance, so fit below 0.8 of it
    reactance = (1 / branch).imag
    resonance = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    if len(resonance):
        keep = frequency <= SERIES_BELOW_RESONANCE * frequency[resonance[0]]
        frequency, branch = frequency[keep], branch[keep]
    if len(frequency) < 6:
        raise SpiralFitError(f"only {len(frequency)} frequencies below the series branch's resonance")
    omega = 2 * np.pi * frequency
    low = 1 / branch[0]
    inductance = low.imag / omega[0]
    rdc = low.real
    if inductance <= 0 or rdc <= 0:
        raise SpiralFitError("the series branch is not inductive at the lowest frequency")

    def residual(logs):
        values = series_values(np.exp(logs))
        if values["l0"] <= 0:
            return np.full(2 * len(omega), 1e3)
        model = 1 / spiral.series_impedance(values, omega) + 1j * omega * values["cb"]
        error = (model - branch) / np.abs(branch)
        return np.concatenate([error.real, error.imag])

    best = None
    for share in (0.02, 0.1, 0.3):
        for corner in (1e9, 5e9, 20e9):
            lx = share * inductance
            start = np.log([inductance, rdc, lx, 2 * np.pi * corner * lx, 10e-15 * inductance / 1e-9])
            result = least_squares(residual, start, x_scale=1.0, xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
    return dict(zip(SERIES, np.exp(best.x))), float(np.sqrt(2 * best.cost / len(omega)))


def fit_shunt(frequency, shunt):
    # below 0.3 ghz the shunt admittance is a small difference of large ones
    keep = frequency >= SHUNT_FROM_HZ
    omega = 2 * np.pi * frequency[keep]
    shunt = shunt[keep]
    capacitance = shunt.imag / omega
    if np.any(capacitance <= 0):
        raise SpiralFitError("the shunt admittance is not capacitive")
    oxide, high = capacitance[0], capacitance[-1]
    substrate = oxide * high / (oxide - high) if oxide > 1.05 * high else 10 * oxide

    def residual(logs):
        values = dict(zip(("csh", "rsh", "csub"), np.exp(logs)))
        error = (spiral.shunt_admittance(values, omega) - shunt) / np.abs(shunt)
        return np.concatenate([error.real, error.imag])

    best = None
    for resistance in np.geomspace(10, 1e5, 5):
        result = least_squares(residual, np.log([oxide, resistance, substrate]), xtol=1e-14, ftol=1e-14, gtol=1e-14,
                               max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    return dict(zip(("csh", "rsh", "csub"), np.exp(best.x))), float(np.sqrt(2 * best.cost / len(omega)))


def fit_run(frequency, y):
    branch, shunt = branches(y)
    series, series_error = fit_series(frequency, branch)
    shunt_values, shunt_error = fit_shunt(frequency, shunt)
    return {**series, **shunt_values}, series_error, shunt_error


def run_elements(fitted):
    values = {name: fitted[name] for name in spiral.LAWS}
    values["l0"] = fitted["l"] - fitted["lx"]
    return values


def fit_laws(runs):
    if len(runs) < 2:
        raise SpiralFitError("a law needs at least two runs")
    inductance = np.log(np.array([fitted["l"] for fitted in runs]) / 1e-9)
    if np.ptp(inductance) <= 0:
        raise SpiralFitError("the runs must differ in inductance")
    laws = {}
    for name in spiral.LAWS:
        value = np.log([fitted[name] for fitted in runs])
        exponent, offset = np.polyfit(inductance, value, 1)
        laws[name] = (float(np.exp(offset)), float(exponent))
    return laws


def grounded_impedance(y):
    return 1 / y[..., 0, 0]


def figures(frequency, y):
    impedance = grounded_impedance(y)
    omega = 2 * np.pi * frequency
    inductance = impedance.imag / omega
    quality = impedance.imag / impedance.real
    result = {}
    for band in BAND_HZ:
        result[f"l_{band / 1e9:g}"] = float(np.interp(band, frequency, inductance))
        result[f"q_{band / 1e9:g}"] = float(np.interp(band, frequency, quality))
    crossing = np.nonzero((impedance.imag[:-1] > 0) & (impedance.imag[1:] <= 0))[0]
    if len(crossing):
        index = crossing[0]
        below, above = impedance.imag[index], impedance.imag[index + 1]
        result["srf"] = float(frequency[index] + (frequency[index + 1] - frequency[index]) * below / (below - above))
    else:
        result["srf"] = None
    return result


def model_figures(values, top=100e9):
    frequency = np.geomspace(0.05e9, top, 4000)
    result = figures(frequency, spiral.admittance(values, 2 * np.pi * frequency))
    result["rdc"] = values["rdc"]
    return result


def read_run(folder):
    folder = Path(folder)
    geometry_path = folder / "spiral.json"
    if not geometry_path.is_file():
        raise SpiralFitError(f"{geometry_path}: no record of the run")
    try:
        geometry = json.loads(geometry_path.read_text())
        for key in ("width_um", "space_um", "diameter_um", "turns", "coil_um", "cellsize_um", "date", "stackup"):
            geometry[key]
    except (ValueError, KeyError) as error:
        raise SpiralFitError(f"{geometry_path}: garbled record ({error})") from None
    frequency, s = read_sparameters(folder / "port-S.csv")
    return geometry, frequency, s_to_y(s)


def name_of(geometry):
    return f"w{geometry['width_um']:g}_s{geometry['space_um']:g}_d{geometry['diameter_um']:g}_n{geometry['turns']}"


def format_srf(value, top):
    return f"{value / 1e9:.2f}" if value is not None else f">{top / 1e9:g}"


def write_table(path, runs, laws, stackup):
    lines = [
        "* generated by make spiral-fit (caudal_notch/spiral_fit.py) from the Palace runs of the kit's inductor2 below",
        "* gds2palace SG13G2_FEM_200um stack-up, surface conductors; each element is a * (l/1n)**b",
    ]
    for geometry in runs:
        lines.append(f"*   w {geometry['width_um']:g} um, s {geometry['space_um']:g} um, d {geometry['diameter_um']:g} um, "
                     f"{geometry['turns']} turn{'s' if geometry['turns'] > 1 else ''}, mesh {geometry['cellsize_um']:g} um, "
                     f"run {geometry['date']}")
    top, bottom = stackup["TopMetal2"], stackup["TopMetal1"]
    lines.append(f"* stack-up sheet resistance: TopMetal2 {top['sheet_mohm']:.1f} mohm/sq ({top['conductivity'] / 1e6:.1f} MS/m, "
                 f"{top['thickness_um']:g} um), TopMetal1 {bottom['sheet_mohm']:.1f} mohm/sq "
                 f"({bottom['conductivity'] / 1e6:.1f} MS/m, {bottom['thickness_um']:g} um)")
    lines.append(f"* rsheet_scale of {7.5 / top['sheet_mohm']:.3f} and {14.5 / top['sheet_mohm']:.3f} gives TopMetal2 at 7.5 "
                 "and 14.5 mohm/sq")
    lines.append(f".param spiral_rsheet_em={top['sheet_mohm'] * 1e-3:.4g}")
    for name, (coefficient, exponent) in laws.items():
        lines.append(f".param spiral_{name}_a={coefficient:.6g} spiral_{name}_b={exponent:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the spiral pi model to the EM runs and write its table")
    parser.add_argument("runs", nargs="+", help="build/em/NAME folders")
    parser.add_argument("--out", default=str(spiral.TABLE))
    arguments = parser.parse_args(argv)

    records, fitted_runs = [], []
    for folder in arguments.runs:
        geometry, frequency, y = read_run(folder)
        fitted, series_error, shunt_error = fit_run(frequency, y)
        records.append((geometry, frequency, y, fitted, series_error, shunt_error))
        fitted_runs.append(fitted)
    laws = fit_laws(fitted_runs)
    stackups = {json.dumps(geometry["stackup"], sort_keys=True) for geometry, *_ in records}
    if len(stackups) != 1:
        raise SpiralFitError("the runs were made on different stack-ups")
    write_table(arguments.out, [record[0] for record in records], laws, records[0][0]["stackup"])
    table = spiral.read_table(arguments.out)

    print("runs")
    for geometry, *_ in records:
        seconds = geometry.get("mesh_seconds", 0) + geometry.get("solve_seconds", 0)
        print(f"{name_of(geometry):<22} coil {geometry['coil_um'][0]:g} x {geometry['coil_um'][1]:g} um, "
              f"{seconds / 60:.1f} min on {geometry.get('ranks', '?')} ranks, peak {geometry.get('peak_memory_gb', '?')} GB, "
              f"{geometry['date']}")

    print("\nper run, fitted pi elements (ohm, nH, fF; fit error rms relative, series/shunt)")
    print(f"{'run':<22} {'l nH':>6} {'rdc':>6} {'lx nH':>6} {'rx':>7} {'cb fF':>6} {'csh fF':>6} {'rsh':>7} "
          f"{'csub fF':>7} {'fit err':>11}")
    for geometry, frequency, y, fitted, series_error, shunt_error in records:
        print(f"{name_of(geometry):<22} {fitted['l'] * 1e9:6.3f} {fitted['rdc']:6.3f} {fitted['lx'] * 1e9:6.3f} "
              f"{fitted['rx']:7.3f} {fitted['cb'] * 1e15:6.1f} {fitted['csh'] * 1e15:6.1f} {fitted['rsh']:7.1f} "
              f"{fitted['csub'] * 1e15:7.1f} {series_error:5.4f}/{shunt_error:5.4f}")

    print("\nEM against the fitted laws, one end grounded (l in nH, srf in GHz, rdc in ohm)")
    print(f"{'run':<22} {'':>5} {'L 0.9':>6} {'L 2':>6} {'Q 0.9':>6} {'Q 2':>6} {'SRF':>6} {'Rdc':>6}")
    for geometry, frequency, y, fitted, _, _ in records:
        em = figures(frequency, y)
        em["rdc"] = float((1 / branches(y)[0][0]).real)
        model = model_figures(spiral.elements(fitted["l"], table))
        for label, values, top in (("EM", em, frequency[-1]), ("model", model, 100e9)):
            print(f"{name_of(geometry) if label == 'EM' else '':<22} {label:>5} {values['l_0.9'] * 1e9:6.3f} "
                  f"{values['l_2'] * 1e9:6.3f} {values['q_0.9']:6.2f} {values['q_2']:6.2f} "
                  f"{format_srf(values['srf'], top):>6} {values['rdc']:6.3f}")
    sheet = records[0][0]["stackup"]["TopMetal2"]["sheet_mohm"]
    print(f"\nDC resistance of the fitted law with TopMetal2 at 7.5 and 14.5 mohm/sq (rsheet_scale "
          f"{7.5 / sheet:.3f} and {14.5 / sheet:.3f}), ohm")
    for geometry, frequency, y, fitted, _, _ in records:
        low, high = (spiral.elements(fitted["l"], table, rsheet_scale=value / sheet)["rdc"] for value in (7.5, 14.5))
        print(f"{name_of(geometry):<22} {low:6.3f} {high:6.3f}")
    print(f"\nwrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except (SpiralFitError, spiral.SpiralTableError) as error:
        sys.exit(f"spiral_fit: {error}")
