#!/usr/bin/env python3
# puncap crossing runs
import argparse
import concurrent.futures
import csv
import datetime
import hashlib
import itertools
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from results_table import limit_text, value_text

BENCHES = ["ac", "noise", "loop", "startup", "ramp", "brownout", "tone", "psrr", "incap", "dc"]
HEADROOM = ["input", "cascode", "load", "load_cascode", "follower", "source"]
SOURCES = ["circuit/*.sp", "bench/*.sp", "puncap/*.py", "layout/*.py", "build/gds/*.gds", "signoff/*.toml", "crossings/*.toml"]

LEAD = """\
The specification's five corners pair slow transistors with high resistor and capacitor values and fast transistors with low ones, and run the slow corners at 1.62 V and the fast ones at 1.98 V. The ranges of the specification also allow the crossings below, which are run once outside CI before the corners are taken as closed. Every bench of the sign-off configuration is run at each crossing on the same cells and decks as the sign-off run, and each figure is judged against the limit of its row in the specification table. Run them again with ``make crossings`` after you change a circuit or a bench.

A row that the sign-off run judges at some corners only is marked with them (for tt), and it is judged here against the same limit for information. A row with a supply of its own is marked with it (at vdd=1.62) and judged from the bench's run at that supply. The six headroom rows are the vds - vdsat margins that the tone bench prints, judged against the limit of tone_headroom. A cell that reads failed, crashed or no value is a run that gave no figure for that row, and it counts as neither met nor missed."""


class Run:
    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        self.status = None
        self.returncode = None
        self.seconds = 0.0
        self.figures = {}
        self.rows = {}
        self.verdicts = {}
        self.errors = []
        self.last_line = ""
        self.extracted = []


def load_config(path, root):
    """Return the configuration's own corners, and the rows and benches of it and its includes."""
    text = tomllib.loads((root / path).read_text())
    corners = text.get("corner", [])
    rows = []
    benches = []
    includes = text.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        _, included_rows, included_benches = load_config(include, root)
        rows += included_rows
        benches += included_benches
    rows += text.get("spec", [])
    benches += [bench["name"] for bench in text.get("bench", [])]
    return corners, rows, benches


def point(words):
    """Return the point of an `at` sweep, such as vdd=1.62, in a form that ignores order."""
    return frozenset(word for word in words if "=" in word)


def parse_output(run, output, folder):
    for line in output.splitlines():
        # read the figures that the bench prints, one line for each point
        match = re.match(rf"{re.escape(run.bench)} {re.escape(run.corner)}((?: \S+=\S+)*): (.*)$", line)
        if match:
            figures = run.figures.setdefault(point(match.group(1).split()), {})
            for pair in match.group(2).split(","):
                name, _, value = pair.strip().partition("=")
                try:
                    figures[name] = float(value)
                except ValueError:
                    pass

        # read the verdicts that signoff prints
        match = re.match(r"row (\S+), (.+?): (.*)$", line)
        if match:
            place = re.search(r" at \S+((?: \S+=\S+)*)$", match.group(3))
            where = point(place.group(1).split()) if place else frozenset()
            run.verdicts[(match.group(1), where)] = match.group(2)
        elif re.search(r"\berror\b", line, re.IGNORECASE):
            run.errors.append(line.strip())
    lines = [line for line in output.splitlines() if line.strip()]
    run.last_line = lines[-1] if lines else ""
    run.extracted = sorted(path.name.split(".")[0] for path in (folder / "netlists").glob("*.spice")
                           if not path.name.endswith(".schematic.spice"))

    # read the row values that the run leaves
    values = folder / "spec" / "values.csv"
    if values.exists():
        with open(values, newline="") as handle:
            for record in csv.DictReader(handle):
                words = record["where"].split()
                if words and words[0] == run.corner:
                    try:
                        run.rows[(record["row"], point(words[1:]))] = float(record["value"])
                    except ValueError:
                        pass


def simulate(run, config, signoff, out_root):
    folder = out_root / run.corner / run.bench
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", config, run.bench, "--corner", run.corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    started = time.monotonic()
    try:
        done = subprocess.run(command, capture_output=True, text=True)
        output = done.stdout + done.stderr
        run.returncode = done.returncode
        if done.returncode == 0:
            run.status = "ran"
        elif done.returncode < 0:
            run.status = f"crashed (signal {-done.returncode})"
        else:
            run.status = f"failed (exit {done.returncode})"
    except OSError as problem:
        output = str(problem)
        run.status = "failed (not started)"
    run.seconds = time.monotonic() - started
    (out_root / run.corner / f"{run.bench}.log").write_text(output)
    parse_output(run, output, folder)

    # Keep a run that exited 1 with its figures printed, because signoff sim exits 1 whenever a row is missed.
    missed = any(verdict.startswith("missed") for verdict in run.verdicts.values())
    if run.returncode == 1 and missed and run.figures and not run.errors:
        run.status = "ran"
    return run


def sources(root):
    """Return a digest of the files that the runs read, and the ones that differ from the last commit."""
    digest = hashlib.sha256()
    for pattern in SOURCES:
        for path in sorted(root.glob(pattern)):
            digest.update(path.name.encode() + path.read_bytes())
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuit", "bench", "puncap", "layout", "signoff", "crossings"],
                             capture_output=True, text=True, cwd=root).stdout.split("\n")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=root).stdout.strip()
    return digest.hexdigest(), commit or "unknown", sorted(line[3:] for line in changed if line.strip())


def points(row):
    """Return the points of a row's `at` sweep, or the corner alone."""
    sweep = [[f"{name}={value:g}" if isinstance(value, (int, float)) else f"{name}={value}" for value in
              (values if isinstance(values, list) else [values])] for name, values in row.get("at", {}).items()]
    return [point(words) for words in itertools.product(*sweep)]


def judge(row, run, figure, problems):
    """Return a cell's text for one row at one crossing."""
    if run is None:
        return "not run"
    if row.get("samples"):
        return "not run (sampled at tt)"
    if run.status != "ran":
        return run.status
    return ", ".join(judge_point(row, run, figure, where, problems) for where in points(row))


def judge_point(row, run, figure, where, problems):
    # treat a row that signoff could not judge as failed
    name = row.get("name")
    verdict = run.verdicts.get((name, where))
    value = run.rows.get((name, where), run.figures.get(where, {}).get(figure))
    if verdict and not verdict.startswith(("met", "missed")):
        problems.append(f"{name} at {run.corner}: signoff printed '{verdict}'")
        return verdict if verdict.startswith("failed") else f"failed ({verdict})"
    if value is None:
        return "no value"
    if math.isnan(value):
        return "no value (nan)"

    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    text = f"{value_text(row, value)} met" if met else f"{value_text(row, value)} **missed**"

    # flag a verdict that differs from signoff's own
    if verdict and verdict.startswith("met") != met:
        problems.append(f"{name} at {run.corner}: judged {'met' if met else 'missed'}, signoff printed '{verdict}'")
        text += f" (signoff: {verdict})"
    return text


def table(rows, benches, corners, runs, problems):
    headroom_row = next(row for row in rows if row["figure"] == "tone.headroom_min_mv")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["Row", "Figure", "Limit", "Unit"] + [corner["name"] for corner in corners]
    lines.append("   * - " + header[0])
    lines += [f"     - {cell}" for cell in header[1:]]

    # list the specification rows, then the headroom margins
    entries = []
    for row in rows:
        marks = ["at " + " ".join(sorted(where)) for where in points(row) if where]
        if row.get("corners"):
            names = row["corners"]
            marks.append("for " + (names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]))
        if row.get("stretch"):
            marks.append("stretch")
        label = row["name"] + (f" ({', '.join(marks)})" if marks else "")
        entries.append((label, row, row["figure"]))
    margin = {key: headroom_row[key] for key in ("min", "max", "unit") if key in headroom_row}
    for device in HEADROOM:
        name = f"headroom_{device}_mv"
        entries.append((name, margin, f"tone.{name}"))

    misses = []
    gaps = 0
    for label, row, figure in entries:
        bench, _, name = figure.partition(".")
        cells = []
        for corner in corners:
            if bench in benches:
                cell = judge(row, runs.get((bench, corner["name"])), name, problems)
            else:
                cell = "no bench"
            if "missed" in cell:
                misses.append(f"{label} at {corner['name']}: {cell.replace('**', '')}")
            elif not cell.endswith(" met") and not cell.startswith(("no bench", "not run")):
                gaps += 1
            cells.append(cell)
        lines.append(f"   * - {label}")
        lines += [f"     - {cell}".rstrip() for cell in [f"``{figure}``", limit_text(row), row.get("unit", "")] + cells]
    return lines, misses, gaps


def netlist_text(runs):
    """Say which netlists the runs simulated, from their last lines and their netlist folders."""
    closing = {run.last_line.split("; runs in")[0].removeprefix("Not a sign-off. ") for run in runs.values()}
    extracted = sorted({cell for run in runs.values() for cell in run.extracted})
    if not extracted:
        text = "Every run simulated the schematics"
    else:
        text = f"The runs simulated {', '.join(extracted)} from the extraction of the layout and the other cells from their schematics"
    return text + ", and the last lines of the runs read " + " or ".join(f'"{line}"' for line in sorted(closing)) + "."


def run_line(runs, make_text, command_text, checkout):
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    _, commit, changed = checkout
    tree = f"commit {commit}"
    if changed:
        tree += " with uncommitted changes to " + ", ".join(f"``{path}``" for path in changed)
    return (f"Run on {date} with ``{make_text}``, which ran ``{command_text}`` for each bench and crossing "
            f"in a work tree at {tree}. {netlist_text(runs)} Each run's log and deck are kept under ``build/crossings/``.")


def main():
    parser = argparse.ArgumentParser(description="Runs every bench once at each crossing corner and writes the table.")
    parser.add_argument("--config", default="crossings/puncap_crossings.toml")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--build", default="build/crossings")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--make", default="make crossings", help="the command named in the table's run line")
    options = parser.parse_args()
    root = pathlib.Path.cwd()

    # read the crossings and the rows
    corners, rows, benches = load_config(options.config, root)
    if not corners:
        sys.exit(f"crossings: {options.config} names no corner of its own")
    command_text = f"{options.signoff} sim {options.config} BENCH --corner NAME --samples 0 -j 1"
    print(f"crossings: {len(options.benches)} benches at {', '.join(c['name'] for c in corners)}, {options.jobs} at a time")

    # note the sources to catch a change during the runs
    before = sources(root)

    # run the longest bench first to keep both slots busy
    order = sorted(options.benches, key=lambda bench: bench != "tone")
    pending = [Run(bench, corner["name"]) for bench in order for corner in corners]
    out_root = root / options.build
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(simulate, run, options.config, options.signoff, out_root) for run in pending]
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            run = future.result()
            runs[(run.bench, run.corner)] = run
            print(f"crossings: [{count}/{len(pending)}] {run.bench} at {run.corner}: {run.status}, "
                  f"{sum(len(figures) for figures in run.figures.values())} figures, {run.seconds:.0f} s", flush=True)

    # judge and write the table
    problems = []
    if sources(root)[0] != before[0]:
        problems.append("the circuits, benches or configurations changed while the crossings ran, so the columns can mix versions")
    lines, misses, gaps = table(rows, benches, corners, runs, problems)
    failed = sorted(f"{run.bench} at {run.corner}: {run.status}" for run in runs.values() if run.status != "ran")
    for run in sorted(runs.values(), key=lambda run: (run.bench, run.corner)):
        prefix = f"{run.bench} {run.corner}:"
        problems += [error if error.startswith(prefix) else f"{prefix} {error}" for error in run.errors]

    crossings = [f"- {corner['name']}: {corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V, "
                 f"res {corner.get('res', 'typical')} and cap {corner.get('cap', 'typical')}" for corner in corners]
    document = [
        ".. Generated by tools/crossings.py with `make crossings`. Edit the script's template, not this file.",
        "",
        "Crossing corners",
        "================",
        "",
        LEAD,
        "",
        "The crossings are:",
        "",
        *crossings,
        "",
        "Results",
        "-------",
        "",
        *lines,
        "",
        run_line(runs, options.make, command_text, before),
    ]
    if problems:
        document += ["", "The runs printed these errors and disagreements:", ""]
        document += [f"- {problem}" for problem in problems]
    path = root / options.out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(document) + "\n")
    print(f"crossings: wrote {options.out}")

    # summarise what did not hold
    for miss in misses:
        print(f"crossings: missed {miss}")
    for problem in problems:
        print(f"crossings: {problem}")
    for failure in failed:
        print(f"crossings: run {failure}")
    print(f"crossings: {len(misses)} missed, {gaps} without a figure, {len(failed)} runs failed")
    return 1 if failed or gaps or problems else 0


if __name__ == "__main__":
    sys.exit(main())
