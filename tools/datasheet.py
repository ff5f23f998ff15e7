#!/usr/bin/env python3
# puncap datasheet figures
import argparse
import csv
import datetime
import hashlib
import json
import math
import pathlib
import subprocess
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puncap.blocks import AC_PLOT, NOISE_PLOT  # noqa: E402
from puncap.model_bench import BAND, SPOT  # noqa: E402
from puncap.rawfile import RawFileError, read_plot  # noqa: E402
from results_table import corner_of, is_sample, limit_text, meets, point_words as place_words, source_of, value_text, worst_of  # noqa: E402

COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink"]
FIGURE_SIZE = (6.4, 4.0)
DPI = 100

MODEL_FIGURES = [
    ("Noise at 1 MHz, model", "nV/rtHz", "model_noise_1mhz_nv"),
    ("Noise at 1 MHz, transistors", "nV/rtHz", "sim_noise_1mhz_nv"),
    ("Band noise, model", "uVrms", "model_noise_uv"),
    ("Band noise, transistors", "uVrms", "sim_noise_uv"),
    ("Band noise, model against transistors", "dB", "error_db"),
    ("Gain at 1 MHz, model", "dB", "model_gain_db"),
    ("Gain at 1 MHz, transistors", "dB", "sim_gain_db"),
    ("Drain noise factor gamma of an input unit", "", "gamma"),
    ("Flicker corner of an input unit", "kHz", "flicker_corner_khz"),
    ("Cin = N Cgg, the input units' gate capacitance", "pF", "cin_pf"),
    ("Cw, wiring on the gate node", "pF", "cw_pf"),
    ("Cin at the thermal optimum, (Ca + Cp + Cf + Cw)/3 with the resistor's part", "pF", "thermal_optimum_pf"),
    ("Cin at the flicker optimum, Ca + Cp + Cf + Cw with the resistor's part", "pF", "flicker_optimum_pf"),
    ("Cin of least band noise", "pF", "optimum_cin_pf"),
]
MODEL_CURVES = ["frequency", "model_density"]


class DatasheetError(RuntimeError):
    """An input of the datasheet that is missing or cannot be read."""


def progress(message):
    print(f"datasheet: {message}", flush=True)


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def load_configs(limits, config):
    """Corners and rows of the limits file and the configuration, the latter's rows marked as the project's."""
    corners, rows = [], []
    for path in (limits, config):
        text = tomllib.loads((ROOT / path).read_text())
        corners += text.get("corner", [])
        rows += [dict(row, project=path == config) for row in text.get("spec", [])]
    if not corners:
        raise DatasheetError(f"no [[corner]] in {limits} or {config}")
    return corners, rows


def read_values(path):
    """values.csv as a list of records per row name."""
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} does not exist")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        columns = {"row", "where", "value", "unit", "netlist"}
        if not columns <= set(reader.fieldnames or []):
            raise DatasheetError(f"{shown(path)} lacks the columns {', '.join(sorted(columns))}")
        for record in reader:
            values.setdefault(record["row"], []).append(record)
    return values


def describe_run(run, config, commit="HEAD"):
    """One line that names the run: configuration, verdict, commit and date of values.csv.

    The commit is checked against the run: every committed input that report.json lists must hash
    as it did in the run, so a run is never named by a commit whose circuits or benches differ.
    """
    stamp = datetime.datetime.fromtimestamp((run / "values.csv").stat().st_mtime, datetime.timezone.utc)
    named = subprocess.run(["git", "rev-parse", "--short", commit], cwd=ROOT, capture_output=True, text=True)
    if named.returncode:
        raise DatasheetError(f"git cannot name the commit {commit}: {named.stderr.strip()}")
    short = named.stdout.strip()

    # The verdict and the inputs sit one level up, and only a full run leaves them there.
    report = run.parent / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{shown(report)} is missing, so the run cannot be named")
    summary = json.loads(report.read_text())
    if summary.get("name") != pathlib.Path(config).stem:
        raise DatasheetError(f"{shown(report)} names the configuration {summary.get('name')}, "
                             f"not {pathlib.Path(config).stem}")
    differing = []
    for path, digest in sorted(summary.get("inputs", {}).items()):
        if path.startswith("build/"):
            continue
        shown_file = subprocess.run(["git", "show", f"{short}:{path}"], cwd=ROOT, capture_output=True)
        if shown_file.returncode or hashlib.sha256(shown_file.stdout).hexdigest() != digest:
            differing.append(path)
    if not summary.get("inputs") or differing:
        raise DatasheetError(f"the run does not match commit {short}: "
                             + (", ".join(differing) if differing else "report.json lists no inputs"))
    return (f"signoff run {config} (SIGNOFF {summary.get('verdict')}) at commit {short}, "
            f"values.csv of {stamp:%Y-%m-%d %H:%M} UTC")


def pending_rows(path, config):
    """Names of the rows that signoff/pending lists for the configuration, as NAME:spec:ROW."""
    prefix = f"{pathlib.Path(config).stem}:spec:"
    names = set()
    if path.is_file():
        for line in path.read_text().splitlines():
            key = line.split(maxsplit=1)[0] if line.strip() else ""
            if key.startswith(prefix):
                names.add(key[len(prefix):])
    return names


def required_corners(row, corners):
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        return [corner["name"] for corner in corners if corner["process"] == "tt"]
    return [corner["name"] for corner in corners]


def point_words(row):
    return {f"{key}={value}" for key, value in row.get("at", {}).items()}


def source_label(row, run, problems):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    label = source_of(run, bench)
    if label == "no run":
        problems.append(f"{row['name']}: no {bench}/*/cells.spice in the run, so its netlist is unknown")
    return f"mismatch samples, {label}" if "samples" in row else label


def judge_rows(rows, values, corners, run, problems, pending=frozenset()):
    """Each row's cells per corner, with every missing or unreadable figure added to problems.

    A row with no value at all that signoff/pending lists is shown as not built, and any other missing
    figure is a problem.
    """
    names = [corner["name"] for corner in corners]
    table = []
    for row in rows:
        records = values.get(row["name"], [])
        if not records and row["name"] in pending:
            cells = {corner: "not built (signoff/pending)" for corner in required_corners(row, corners)}
            table.append({"row": row, "cells": cells, "values": {}, "source": "not built"})
            continue
        words = point_words(row)
        cells, numbers = {}, {}
        for corner in required_corners(row, corners):
            if corner not in names:
                problems.append(f"{row['name']}: corner {corner} is not defined")
                continue
            hits = [record for record in records if corner_of(record["where"]) == corner
                    and place_words(record["where"]) == words]
            if not hits:
                problems.append(f"{row['name']}: no value at {corner}" + (f" {' '.join(sorted(words))}" if words else ""))
                continue
            try:
                found = [float(record["value"]) for record in hits]
            except ValueError:
                found = [math.nan]
            if not all(math.isfinite(value) for value in found):
                problems.append(f"{row['name']}: a value at {corner} is not a number")
                continue

            # a row that every sample must hold shows its worst sample
            samples = [value for value, record in zip(found, hits) if is_sample(record["where"])]
            value = worst_of(row, samples) if samples else found[0]
            numbers[corner] = value
            flag = "met" if meets(row, value) else "**missed**"
            statistic = (f"worst of {len(samples)} samples" if samples
                         else hits[0]["where"].partition(",")[2].strip())
            cells[corner] = f"{value_text(row, value)} {flag}" + (f" ({statistic})" if statistic else "")
        table.append({"row": row, "cells": cells, "values": numbers, "source": source_label(row, run, problems)})

    known = {row["name"] for row in rows}
    for name in values:
        if name not in known:
            problems.append(f"values.csv holds row {name}, which the configuration does not define")
    return table


def read_curves(run, corner, problems):
    """Gain, noise and model data of one corner, or None with the reason in problems."""
    # read the ac and noise testbenches
    found = len(problems)
    try:
        ac = read_plot(run / "ac" / corner / "ac.raw", AC_PLOT)
        gain = (ac["frequency"].real, 20 * np.log10(np.abs(ac["v(out)"] / ac["v(emf)"])))
    except RawFileError as error:
        problems.append(str(error))
    try:
        spectrum = read_plot(run / "noise" / corner / "noise.raw", NOISE_PLOT)
        noise = (spectrum["frequency"].real, spectrum["inoise_spectrum"].real)
    except RawFileError as error:
        problems.append(str(error))

    # read the model bench's record and check its corner and keys
    path = run / "model" / corner / "model.json"
    try:
        model = json.loads(path.read_text())
    except FileNotFoundError:
        problems.append(f"{shown(path)}: file not found")
        return None
    except json.JSONDecodeError as error:
        problems.append(f"{shown(path)}: not JSON ({error})")
        return None
    if model.get("corner") != corner:
        problems.append(f"{shown(path)}: written at corner {model.get('corner')!r}, not {corner}")
    figures = model.get("figures", {})
    for _, _, key in MODEL_FIGURES:
        if not isinstance(figures.get(key), (int, float)) or not math.isfinite(figures[key]):
            problems.append(f"{shown(path)}: figure {key} is missing or not a number")
    for key in MODEL_CURVES:
        if not model.get(key):
            problems.append(f"{shown(path)}: curve {key} is missing")
    if len(problems) > found:
        return None
    return {"gain": gain, "noise": noise, "model": model}


def check_agreement(table, curves, problems):
    """model.json and values.csv must come from the same run, so their error_db must agree."""
    for entry in table:
        if entry["row"]["figure"] != "model.error_db":
            continue
        for corner, listed in entry["values"].items():
            if curves.get(corner) is None:
                continue
            recorded = curves[corner]["model"]["figures"]["error_db"]
            if not math.isclose(listed, recorded, rel_tol=1e-3, abs_tol=1e-6):
                problems.append(f"{entry['row']['name']} at {corner}: values.csv gives {listed:g} dB, "
                                f"model.json {recorded:g} dB, so they are not from the same run")


def row_limit(rows, name):
    for row in rows:
        if row["name"] == name:
            return row
    raise DatasheetError(f"the configuration has no row {name}")


def finish(figure, axes, path, run_text, source):
    caption = textwrap.fill(f"{source}. Written by tools/datasheet.py from {run_text}.", 150)
    figure.text(0.01, 0.01, caption, fontsize=5.5, color="0.35", va="bottom")
    axes.grid(True, which="both", color="0.88", linewidth=0.5)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": "tools/datasheet.py",
                                            "Description": f"Written by tools/datasheet.py from {run_text}"})
    plt.close(figure)
    progress(f"wrote {shown(path)} ({path.stat().st_size / 1024:.0f} kB)")


def draw_gain(curves, corners, gain_row, path, run_text):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.axvspan(*BAND, color="0.93", label="band 150 kHz to 1.7 MHz")
    for index, corner in enumerate(corners):
        frequency, gain = curves[corner]["gain"]
        axes.semilogx(frequency, gain, color=COLOURS[index], linewidth=1.2, label=corner)

    # draw the limits over the band, where the gain rows judge them
    for limit in (gain_row.get("min"), gain_row.get("max")):
        if limit is not None:
            axes.hlines(limit, *BAND, colors="black", linestyles="--", linewidth=1)
            axes.annotate(f"{limit:g} dB", (BAND[1], limit), xytext=(4, -3), textcoords="offset points", fontsize=7)
    frequency = curves[corners[0]]["gain"][0]
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-30, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain from EMF to out (dB)")
    axes.set_title("Closed-loop gain, ac testbench", fontsize=10)
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, axes, path, run_text, "Extracted core")


def draw_noise(curves, corners, noise_row, path, run_text):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.axvspan(*BAND, color="0.93")
    top = 0
    for index, corner in enumerate(corners):
        frequency, density = curves[corner]["noise"]
        model = curves[corner]["model"]
        axes.semilogx(frequency, density * 1e9, color=COLOURS[index], linewidth=2, alpha=0.55, label=corner)
        axes.semilogx(model["frequency"], np.array(model["model_density"]) * 1e9,
                      color=COLOURS[index], linewidth=1, linestyle="--")
        top = max(top, float(np.max(density)) * 1e9)

    # mark the limit at its one frequency
    limit = noise_row["max"]
    axes.plot([SPOT], [limit], marker="v", color="black", markersize=7, linestyle="none")
    axes.annotate(f"limit {limit:g} nV/rtHz at 1 MHz", (SPOT, limit), xytext=(-40, 8),
                  textcoords="offset points", fontsize=7)
    handles, _ = axes.get_legend_handles_labels()
    handles += [Line2D([], [], color="0.4", label=".noise, transistors"),
                Line2D([], [], color="0.4", linestyle="--", label="model"),
                Patch(color="0.93", label="band 150 kHz to 1.7 MHz")]
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(0, 1.15 * max(top, limit))
    ticks = [tick for tick in (1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7) if frequency[0] <= tick <= frequency[-1]]
    axes.set_xticks(ticks, [f"{tick / 1e3:g}k" if tick < 1e6 else f"{tick / 1e6:g}M" for tick in ticks])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density at the EMF (nV/rtHz)")
    axes.set_title("Input-referred noise, noise testbench and model", fontsize=10)
    axes.legend(handles=handles, fontsize=7, loc="lower left", ncol=3)
    finish(figure, axes, path, run_text, "Extracted core (.noise) and model (dashed)")


def draw_band(curves, corners, band_row, path, run_text):
    # pair each corner's bars, transistors left and model right
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    width = 0.38
    positions = np.arange(len(corners))
    top = 0
    for index, corner in enumerate(corners):
        figures = curves[corner]["model"]["figures"]
        pairs = [(-width / 2, figures["sim_noise_uv"], {}),
                 (width / 2, figures["model_noise_uv"], {"alpha": 0.45, "hatch": "///"})]
        for offset, value, style in pairs:
            axes.bar(positions[index] + offset, value, width, color=COLOURS[index], edgecolor="black",
                     linewidth=0.5, **style)
            axes.annotate(f"{value:.2f}", (positions[index] + offset, value), xytext=(0, 2),
                          textcoords="offset points", ha="center", fontsize=6.5)
            top = max(top, value)

    limit = band_row["max"]
    axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    axes.annotate(f"limit {limit:g} uVrms", (positions[-1] + 0.5, limit), xytext=(0, 3),
                  textcoords="offset points", ha="right", fontsize=7)
    axes.set_xticks(positions, corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylim(0, 1.15 * max(top, limit))
    axes.set_xlabel("Corner")
    axes.set_ylabel("Noise at the EMF, 150 kHz to 1.7 MHz (uVrms)")
    axes.set_title("Band noise, transistors beside the model", fontsize=10)
    axes.legend(handles=[Patch(facecolor="0.6", edgecolor="black", label=".noise, transistors"),
                         Patch(facecolor="0.6", alpha=0.45, hatch="///", edgecolor="black", label="model")],
                fontsize=7, loc="lower right")
    finish(figure, axes, path, run_text, "Extracted core (.noise of the model bench's chain) and model")


def corner_text(corner):
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        parts.append(f"res {corner['res']}, cap {corner.get('cap', corner['res'])}")
    return f"{corner['name']} ({', '.join(parts)})"


def list_table(title, header, lines, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}".rstrip() for cell in line[1:]]
    return text


def worst_text(row, numbers):
    """The corner of least margin to the row's limits, with that margin in the row's unit."""
    margins = {}
    for corner, value in numbers.items():
        room = []
        if "min" in row:
            room.append(value - row["min"])
        if "max" in row:
            room.append(row["max"] - value)
        margins[corner] = min(room)
    if not margins:
        return ""
    corner = min(margins, key=margins.get)
    return f"{corner}, margin {margins[corner]:.3g}"


def write_tables(table, curves, corners, run_text, path):
    names = [corner["name"] for corner in corners]
    lines = [
        f".. Written by tools/datasheet.py (make datasheet) from the run: {run_text}.",
        "   Run make datasheet again rather than editing this file.",
        "",
        f"Every figure here comes from one run: {run_text}. "
        "Source names the circuit behind each row. Extracted core means the drawn input core from its "
        "extraction with the other blocks on their schematics. Note that values.csv labels these rows "
        "schematic, because signoff calls a run schematic while any of its cells is. Model means the Python "
        "noise model, compared with the transistors of the same corner. Mismatch samples are fixed seeds at "
        "the typical corner. Noise figures come from .noise only. A stretch row gates nothing, and a missed "
        "figure is printed in bold. Worst corner names the corner of least margin to the row's limits, with that "
        "margin in the row's unit. Rows marked project are the project's own, and the others are the "
        "specification's.",
        "",
        "The corners are " + ", ".join(corner_text(corner) for corner in corners) + ".",
        "",
    ]
    # one line per row, one column per corner
    rows = []
    for entry in table:
        row = entry["row"]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "") + (" (project)" if row["project"] else "")
        name += "".join(f", {key}={value}" for key, value in row.get("at", {}).items())
        rows.append([name, row.get("about", ""), limit_text(row), row.get("unit", ""), entry["source"],
                     worst_text(row, entry["values"])] + [entry["cells"].get(corner, "") for corner in names])
    lines += list_table("Rows of the specification and the project, by corner",
                        ["Row", "Description", "Limit", "Unit", "Source", "Worst corner"] + names, rows,
                        [12, 24, 8, 5, 8, 9] + [7] * len(names))

    lines += ["", "The model bench runs each block at the corner, builds the model from those runs, and runs the "
              "whole chain's own .ac and .noise on the extracted core for comparison (transistors below). "
              "Cin is the model's, the number of input units times one unit's Cgg at 1 MHz. The input_cap row "
              "gives the same N Cgg from a copy of one unit held at the drawn core's operating point, with the core "
              "biased by its own load and bias blocks.", ""]

    # one line per model figure
    model_rows = []
    for label, unit, key in MODEL_FIGURES:
        model_rows.append([label, unit] + [f"{curves[corner]['model']['figures'][key]:.4g}" for corner in names])
    lines += list_table("The noise model against the transistors, by corner", ["Figure", "Unit"] + names,
                        model_rows, [30, 8] + [8] * len(names))
    path.write_text("\n".join(lines) + "\n")
    progress(f"wrote {shown(path)}")


def main():
    parser = argparse.ArgumentParser(description="datasheet curves and tables from one sign-off run")
    parser.add_argument("--run", default="build/signoff/puncap/spec", type=pathlib.Path,
                        help="the spec folder of a finished signoff run")
    parser.add_argument("--config", default="signoff/puncap.toml", help="the configuration that made the run")
    parser.add_argument("--limits", default="signoff/puncap.limits.toml")
    parser.add_argument("--doc", default="doc", type=pathlib.Path)
    parser.add_argument("--commit", default="HEAD", help="the commit that the run simulated, checked against it")
    options = parser.parse_args()
    run = options.run if options.run.is_absolute() else ROOT / options.run
    doc = options.doc if options.doc.is_absolute() else ROOT / options.doc

    try:
        # read the rows, the figures and the run's name
        progress(f"reading {shown(run)}")
        corners, rows = load_configs(options.limits, options.config)
        names = [corner["name"] for corner in corners]
        values = read_values(run / "values.csv")
        run_text = describe_run(run, options.config, options.commit)
        progress(run_text)

        # check every row and every corner's files before anything is written
        problems = []
        pending = pending_rows(ROOT / "signoff" / "pending", options.config)
        table = judge_rows(rows, values, corners, run, problems, pending)
        curves = {}
        for corner in names:
            progress(f"reading the ac, noise and model runs at {corner}")
            curves[corner] = read_curves(run, corner, problems)
        check_agreement(table, curves, problems)
        if problems:
            for problem in problems:
                print(f"datasheet: error: {problem}", file=sys.stderr)
            print(f"datasheet: {len(problems)} inputs missing or unreadable, nothing written", file=sys.stderr)
            return 1

        # draw the curves and type the tables
        doc.mkdir(parents=True, exist_ok=True)
        draw_gain(curves, names, row_limit(rows, "gain"), doc / "datasheet_gain.png", run_text)
        draw_noise(curves, names, row_limit(rows, "noise_1mhz"), doc / "datasheet_noise.png", run_text)
        draw_band(curves, names, row_limit(rows, "noise_band"), doc / "datasheet_band_noise.png", run_text)
        write_tables(table, curves, corners, run_text, doc / "datasheet_figures.rst")
    except (DatasheetError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    missed = [entry["row"]["name"] + (" (stretch)" if entry["row"].get("stretch") else "")
              for entry in table if any("missed" in cell for cell in entry["cells"].values())]
    progress("missed: " + (", ".join(missed) if missed else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
