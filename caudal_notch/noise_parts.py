import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from caudal_notch.measure import MeasureError

# extracted core devices by their gate net, resistors by their nets
GATES = [
    (re.compile(r"g_[pn]$"), "m1"),
    (re.compile(r"vcas$"), "m2"),
    (re.compile(r"d_[pn]$"), "m3"),
    (re.compile(r"vsink$"), "m4"),
    (re.compile(r"xtank_sg$"), "switch s"),
    (re.compile(r"xout[pn]_sg$"), "switch s3"),
    (re.compile(r"enb?$"), "enable buffer"),
    (re.compile(r"vss$"), "dummies"),
]
RESISTORS = [
    ({"vdd", "d"}, "r_d"),
    ({"o", "xout_f"}, "rf"),
    ({"vg1", "g"}, "r_g"),
    ({"cs", "vss"}, "common-mode damping"),
]
# kit mos noise sources, by the part of the device they come from
SOURCES = {
    "rgate": "gate resistance",
    "rbulk": "substrate", "rjund": "substrate", "rjuns": "substrate", "rwell": "substrate",
    "flicker": "flicker",
}
INDUCTORS = {"xlg": "lg", "xls": "ls", "xld": "l_d",
             "xl1": "tank inductors", "xl2": "tank inductors", "xl3": "trap inductor l3"}


def stem(net):
    return re.sub(r"_[pn]$", "", net.replace("xoutp_", "xout_").replace("xoutn_", "xout_"))


def classify_core(netlist):
    classes = {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        name = fields[0].lower()
        if "sg13_lv_nmos" in fields or "sg13_lv_pmos" in fields:
            gate = fields[2]
            classes[name] = next((label for pattern, label in GATES if pattern.search(gate)), "other mos")
        elif "rppd" in fields or "rsil" in fields:
            nets = {stem(fields[1]), stem(fields[2])}
            classes[name] = next((label for group, label in RESISTORS if nets == group), "other resistors")
    return classes


def read_parts(path):
    parts = {}
    for line in Path(path).read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.startswith("onoise_"):
            try:
                parts[name[len("onoise_"):]] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: not a number in '{line}'") from None
    if not parts:
        raise MeasureError(f"{path}: no onoise contributions")
    return parts


def group(parts, classes):
    shares = defaultdict(float)
    for name, value in parts.items():
        match = re.match(r"n\.xboard\.xdut\.xcore\.(x\d+)\.nsg13_lv_[np]mos_(\w+)$", name)
        if match:
            device, source = match.groups()
            if device not in classes:
                raise MeasureError(f"no extracted device {device} for '{name}'")
            label = classes[device]
            kind = SOURCES.get(source)
            if kind is None and source in ("idid", "igig", "igs", "igd", "ibd", "ibs", "ididedge"):
                kind = "channel"
            if kind is None:
                continue
            shares[f"{label} {kind}" if label in ("m1", "m2") else label] += value
            continue
        match = re.match(r"n\.xboard\.xdut\.xcore\.(x\d+)\.nr1_(body|end)", name)
        if match:
            shares[classes.get(match.group(1), "other resistors")] += value
            continue
        match = re.match(r"r\.xboard\.xdut\.(xl\w+?)[pn]?\.r(dc|x|shp|shn)$", name)
        if match:
            key = next((label for prefix, label in INDUCTORS.items() if match.group(1).startswith(prefix)), "other")
            shares[key] += value
            continue
        if name.startswith("n.xboard.xdut.xbias."):
            if re.search(r"\.nsg13_lv_[np]mos_(idid|igig|igs|igd|ibd|ibs|rgate|rbulk|rjund|rjuns|rwell|flicker)$", name) \
                    or re.search(r"\.nr1_(body|end)", name):
                shares["lna_bias"] += value
            continue
        if re.match(r"r\.xboard\.xl(vdd|vss)\.r(series|shunt)$", name):
            shares["bond wires"] += value
        elif re.match(r"r\.xboard\.rbond", name):
            shares["ground bond"] += value
    total = sum(shares.values())
    if total <= 0:
        raise MeasureError("the grouped contributions add up to nothing")
    return {label: 100 * value / total for label, value in shares.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caudal_notch.noise_parts")
    parser.add_argument("directory", nargs="?", default=None)
    arguments = parser.parse_args(argv)
    directory = Path(arguments.directory or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        classes = classify_core(directory / "cells.spice")
        shares = group(read_parts(directory / "parts.dat"), classes)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for label, share in sorted(shares.items(), key=lambda item: -item[1]):
        name = re.sub(r"\W+", "_", label).strip("_")
        print(f"share_{name}_pct = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
