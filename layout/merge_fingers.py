#!/usr/bin/env python3
"""Parallel finger merge"""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text}")
    value, suffix = match.groups()
    return float(value) * (SCALE[suffix.lower()] if suffix else 1.0)


class MergeError(ValueError):
    """An extracted netlist that cannot be merged as it stands."""


def parameters(text):
    values = {name.lower(): number(value) for name, value in PARAMETER.findall(text)}
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in values:
            raise MergeError(f"a transistor has no {name}: {text}")
    return values


def oriented(drain, source, values):
    """Drain and source in one fixed order, with the areas and perimeters that go with them."""
    if (source, drain) < (drain, source):
        values = dict(values, ad=values["as"], pd=values["ps"], **{"as": values["ad"], "ps": values["pd"]})
        return source, drain, values
    return drain, source, values


def transistors(lines):
    """(key, values, line) for every transistor line, keyed by model, finger width, length and nets."""
    for line in lines:
        match = MOS.match(line)
        if not match:
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        values["written_drain"] = drain
        drain, source, values = oriented(drain, source, values)
        fingers = int(values.get("nf", 1))
        key = (model.lower(), round(values["w"] / fingers, 6), values["l"], drain, gate, source, bulk)
        yield key, values, line


def schematic_units(schematic):
    """The names and the finger count of the schematic's devices of each key."""
    units = {}
    for key, values, line in transistors(schematic):
        fingers = int(values.get("nf", 1))
        names, count, drain = units.setdefault(key, ([], fingers, values["written_drain"]))
        if count != fingers:
            raise MergeError(f"the schematic's devices of one kind differ in finger count: {line}")
        names.append(line.split()[0])
    return units


def merge(lines, schematic):
    """The netlist with its fingers gathered into devices of the schematic's finger count.

    Every line that is not a transistor, capacitors included, is kept as it is. Each group of fingers
    that share model, size and nets becomes as many devices as the schematic has of that kind, so each
    keeps its own mismatch draw and its own body network. A unit takes the name of its schematic
    device with an m after the x (xin1 becomes xmin1), so probes can tell the two netlists apart.
    """
    units = schematic_units(schematic)
    groups = OrderedDict()
    kept = []
    for line in lines:
        if MOS.match(line):
            continue
        kept.append(line)
    for key, values, line in transistors(lines):
        if "nf" in values or "m" in values:
            raise MergeError(f"an extracted finger already carries nf or m: {line}")
        groups.setdefault(key, []).append(values)
    if not groups:
        raise MergeError("the netlist holds no transistor")

    merged = []
    for key, fingers in groups.items():
        model, width, length, drain, gate, source, bulk = key
        if key not in units:
            raise MergeError(f"no schematic device of {model} w/nf={width} l={length} on {drain} {gate} {source} {bulk}")
        names, size, schematic_drain = units[key]
        if len(fingers) != size * len(names):
            raise MergeError(f"{len(fingers)} fingers on {drain} {gate} {source} do not make the schematic's "
                             f"{len(names)} units of {size}")
        # write each unit the way round that the schematic has it
        if schematic_drain != drain:
            drain, source = source, drain
        for index, name in enumerate(names):
            unit = fingers[index * size:(index + 1) * size]
            totals = {name: sum(finger[name] for finger in unit) for name in SUMMED}
            if schematic_drain != key[3]:
                totals = dict(totals, ad=totals["as"], pd=totals["ps"], **{"as": totals["ad"], "ps": totals["pd"]})
            merged.append(f"xm{name[1:]} {drain} {gate} {source} {bulk} {model} w={width * size:.6g} "
                          f"l={length:.6g} nf={size} " + " ".join(f"{name}={totals[name]:.6g}" for name in SUMMED))

    # write the units just before the end of the subcircuit
    end = next((i for i, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if end is None:
        raise MergeError("the netlist has no .ends")
    return kept[:end] + merged + kept[end:], groups


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("schematic", type=Path, help="the cell's schematic, for its unit sizes")
    parser.add_argument("output", type=Path)
    options = parser.parse_args()

    lines = options.netlist.read_text().splitlines()
    print(f"merge: reading {options.netlist} ({len(lines)} lines) and {options.schematic}")
    try:
        merged, groups = merge(lines, options.schematic.read_text().splitlines())
    except MergeError as error:
        sys.exit(f"merge: {options.netlist}: {error}")
    header = [f"* Generated by layout/merge_fingers.py from {options.netlist.name}: fingers gathered into the "
              f"units of {options.schematic.name}, every capacitor kept"]
    options.output.write_text("\n".join(header + merged) + "\n")
    fingers = sum(len(group) for group in groups.values())
    devices = sum(len(unit[0]) for unit in schematic_units(options.schematic.read_text().splitlines()).values())
    print(f"merge: {fingers} fingers into {devices} devices, written to {options.output}")


if __name__ == "__main__":
    main()
