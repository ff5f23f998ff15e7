#!/usr/bin/env python3
"""Results table for the README from a finished `signoff run`."""
import argparse
import csv
import json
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


def value_text(row, value):
    """Four digits, or six where four would print the limit itself."""
    text = f"{value:.4g}"
    if float(text) in (row.get("min"), row.get("max")):
        text = f"{value:.6g}"
    return text


def corner_of(where):
    """The corner of a values.csv place such as "ff_hot vdd=1.62" or "tt, sigma of 20 samples"."""
    return where.split(",")[0].split()[0]


def point_words(where):
    """The supply or other point of a values.csv place, without its corner and sample number."""
    words = where.split(",")[0].split()[1:]
    kept = []
    for index, word in enumerate(words):
        if word == "sample" or (index and words[index - 1] == "sample"):
            continue
        kept.append(word)
    return set(kept)


def is_sample(where):
    return "sample" in where.split(",")[0].split()


def worst_of(row, values):
    """The value of least margin among the samples of a row that every sample must hold."""
    return max(values) if "max" in row else min(values)


def source_of(runs, bench):
    """Which netlist of puncap_input the bench's runs simulated, from the cells file of each run."""
    folders = sorted((runs / bench).glob("*/cells.spice"))
    if not folders:
        return "no run"
    extracted = ["puncap_input, extracted" in path.read_text() for path in folders]
    if all(extracted):
        return "extracted core"
    return "schematic" if not any(extracted) else "mixed"


DEVICES = [("input", "Input unit"), ("cascode", "Input cascode"), ("load", "Load"),
           ("load_cascode", "Load cascode"), ("follower", "Follower"), ("source", "Follower source")]


def headroom_table(runs):
    """vds - vdsat of each device from the tone runs, five corners and the low-supply runs."""
    folders = [runs / "tone" / corner for corner in CORNERS]
    folders += sorted(path for path in (runs / "tone").glob("*_vdd_*") if path.is_dir())
    margins = {}
    for folder in folders:
        log = folder / "run.log"
        if not log.exists():
            print(f"results_table: no tone run at {folder.name}", file=sys.stderr)
            return 1
        figures = dict(line.split(" = ") for line in log.read_text().splitlines() if line.startswith("headroom_"))
        margins[folder.name] = {name: float(figures[f"headroom_{name}_mv"]) for name, _ in DEVICES}

    print("| Device | " + " | ".join(name.replace("_vdd_", " at ") + (" V" if "_vdd_" in name else "")
                                    for name in margins) + " |")
    print("|---|" + "---|" * len(margins))
    for name, label in DEVICES:
        print(f"| {label} | " + " | ".join(f"{margins[corner][name]:.0f}" for corner in margins) + " |")
    return 0


MODEL_FIGURES = [
    ("Band noise, model (uVrms)", "model_noise_uv", "{:.3f}"),
    ("Band noise, chain .noise (uVrms)", "sim_noise_uv", "{:.3f}"),
    ("Difference (dB)", "error_db", "{:.4f}"),
    ("Noise at 1 MHz, model (nV/rtHz)", "model_noise_1mhz_nv", "{:.3f}"),
    ("Noise at 1 MHz, chain .noise (nV/rtHz)", "sim_noise_1mhz_nv", "{:.3f}"),
    ("Gain at 1 MHz, model (dB)", "model_gain_db", "{:.3f}"),
    ("Gain at 1 MHz, chain .ac (dB)", "sim_gain_db", "{:.3f}"),
    ("Model gain against 20 log(Ca/Cf) (dB)", "gain_error_db", "{:.3f}"),
    ("Loop gain at 1 MHz (dB)", "loop_gain_db", "{:.1f}"),
    ("gamma of one unit", "gamma", "{:.2f}"),
    ("Flicker corner of one unit (kHz)", "flicker_corner_khz", "{:.0f}"),
    ("Cin = N Cgg (pF)", "cin_pf", "{:.1f}"),
    ("Cw, wiring on the gate node (pF)", "cw_pf", "{:.2f}"),
    ("Resistor and bypass on the gate node (pF)", "c_resistor_pf", "{:.2f}"),
    ("Cf (pF)", "cf_pf", "{:.2f}"),
    ("Noise gain (Ca + Cp + Cf + Cin + Cw)/Ca", "noise_gain", "{:.3f}"),
    ("Thermal optimum, a third of the rest of the gate node (pF)", "thermal_optimum_pf", "{:.1f}"),
    ("Cin of least band noise (pF)", "optimum_cin_pf", "{:.1f}"),
    ("Units of least band noise", "optimum_units", "{:.1f}"),
]


def model_table(runs):
    """The model bench's own figures at each corner, from its model.json files."""
    figures = {}
    for corner in CORNERS:
        path = runs / "model" / corner / "model.json"
        if not path.exists():
            print(f"results_table: no model run at {corner} ({path})", file=sys.stderr)
            return 1
        figures[corner] = json.loads(path.read_text())["figures"]
    print("| Figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for label, key, form in MODEL_FIGURES:
        print(f"| {label} | " + " | ".join(form.format(figures[corner][key]) for corner in CORNERS) + " |")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/puncap/spec/values.csv")
    parser.add_argument("--runs", default="build/signoff/puncap/spec", type=pathlib.Path)
    parser.add_argument("--headroom", action="store_true",
                        help="print the tone bench's six margins at each corner instead of the rows")
    parser.add_argument("--model", action="store_true", help="print the model bench's own figures at each corner")
    parser.add_argument("--config", nargs="+", default=["signoff/puncap.limits.toml", "signoff/puncap.toml"])
    options = parser.parse_args()
    if options.headroom:
        return headroom_table(options.runs)
    if options.model:
        return model_table(options.runs)

    # read the rows and the figures
    rows = []
    for path in options.config:
        rows += tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    values = {}
    with open(options.values, newline="") as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = (float(record["value"]), record["netlist"])

    # one line per row, one column per corner
    print("| Row | Limit | Unit | Source | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|---|" + "---|" * len(CORNERS))
    for row in rows:
        cells = []
        found = {where: value for (name, where), value in values.items() if name == row["name"]}
        for corner in CORNERS:
            places = [where for where in found if corner_of(where) == corner]
            if not places:
                cells.append("" if found else "not built")
                continue
            samples = [found[where][0] for where in places if is_sample(where)]
            if samples:
                value = worst_of(row, samples)
            else:
                value, netlist = found[places[0]]
            flag = "met" if meets(row, value) else "**missed**"
            if samples:
                flag += f", worst of {len(samples)} samples"
            elif "," in places[0]:
                flag += ", " + places[0].partition(",")[2].strip()
            cells.append(f"{value_text(row, value)} {flag}")
        stretch = " (stretch)" if row.get("stretch") else ""
        condition = "".join(f", {key}={value}" for key, value in row.get("at", {}).items())
        bench = row["figure"].split(".")[0]
        source = source_of(options.runs, bench) if found else ""
        if found and bench == "model":
            source = f"model against the {source}"
        print(f"| {row['name']}{stretch}{condition} | {limit_text(row)} | {row.get('unit', '')} | {source} | "
              + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
