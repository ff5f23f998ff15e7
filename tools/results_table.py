#!/usr/bin/env python3
"""Results table for the README from a finished `signoff run`."""
import argparse
import csv
import pathlib
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/puncap/spec/values.csv")
    parser.add_argument("--config", nargs="+", default=["signoff/puncap.limits.toml", "signoff/puncap.toml"])
    options = parser.parse_args()

    # read the rows and the figures
    rows = []
    for path in options.config:
        rows += tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    values = {}
    with open(options.values, newline="") as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = (float(record["value"]), record["netlist"])

    # one line per row, one column per corner
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in rows:
        cells = []
        found = {where: value for (name, where), value in values.items() if name == row["name"]}
        for corner in CORNERS:
            hits = [v for where, v in found.items() if where.split(",")[0] == corner]
            if not hits:
                cells.append("" if found else "not built")
                continue
            value, netlist = hits[0]
            flag = "met" if meets(row, value) else "**missed**"
            if "," in next(where for where in found if where.split(",")[0] == corner):
                flag += ", 20 samples"
            text = f"{value:.4g}"
            if float(text) in (row.get("min"), row.get("max")):
                text = f"{value:.6g}"
            cells.append(f"{text} {flag}")
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
