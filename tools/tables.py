#!/usr/bin/env python3
# SKY130 device tables

import argparse
import functools
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"

DEVICES = {
    "nfet_01v8": (1, (0.5, 1, 2)),
    "pfet_01v8": (-1, (0.5, 1, 2, 4)),
    "pfet_01v8_lvt": (-1, (0.35, 0.5, 1, 1.5, 4)),
}
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 105),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 105),
}

WIDTH = 100.0
FINGER = 5.0
DIFFUSION = 0.29
VDS = 0.5
BOLTZMANN = 1.380649e-23

# The sweep starts below 0 V because the lvt pfet is already near threshold at VGS = 0 at ff_hot.
VGS = np.round(np.arange(-0.20, 1.80001, 0.02), 3)

# Deep subthreshold rows are left out, because there the body-resistor noise of the model,
# coupled through the junctions, swamps the channel noise from 100 kHz up.
FLOOR = 1e-12

FLICKER_HZ = (150e3, 1e6)
WHITE_SWEEP = (4, 1e5, 1e11)
LEVELS = (25, 20, 15, 10)
MAX_JOBS = 2

# White level acceptance
FLAT = 0.03
FLICKER_SHARE = 0.03
THERMAL_MATCH = 0.02

COLUMNS = {
    "vgs_V": "{:.3f}",
    "id_w_A_per_um": "{:.6e}",
    "gm_id_per_V": "{:.6g}",
    "ft_Hz": "{:.6e}",
    "vdsat_V": "{:.6g}",
    "vth_V": "{:.6g}",
    "gds_id_per_V": "{:.6g}",
    "cgg_w_F_per_um": "{:.6e}",
    "gamma": "{:.6g}",
    "white_Hz": "{:.4e}",
    "flicker_150kHz_V_per_rtHz_1um2": "{:.6e}",
    "flicker_1MHz_V_per_rtHz_1um2": "{:.6e}",
}
LOG_COLUMNS = {"id_w_A_per_um", "ft_Hz", "flicker_150kHz_V_per_rtHz_1um2", "flicker_1MHz_V_per_rtHz_1um2"}

ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|no such command|"
    r"no such variable|is not available|not a valid .* line|Undefined parameter|Unable to open|"
    r"Too (few|many) parameters|could not find a valid modelname|singular matrix", re.M)
DONE = "tables deck complete"


class TableError(Exception):
    pass


# Diffusion areas and perimeters from the finger count
def junctions(width, fingers):
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (f"ad={drains * finger * DIFFUSION:g} as={sources * finger * DIFFUSION:g} "
            f"pd={2 * drains * (finger + DIFFUSION):g} ps={2 * sources * (finger + DIFFUSION):g}")


def table_name(device, length, corner):
    return f"{device}_L{length:g}_{corner}"


def model_library():
    library = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"no SKY130 model library at {library}")
    return library


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
    except FileNotFoundError:
        raise TableError("ngspice is not on the PATH") from None
    found = re.search(r"ngspice-(\d+)", text)
    if not found:
        raise TableError("ngspice -v gave no version")
    return f"ngspice {found.group(1)}"


def white_frequencies():
    count, start, stop = WHITE_SWEEP
    return np.logspace(math.log10(start), math.log10(stop), round(count * math.log10(stop / start)) + 1)


def deck(device, corner, library):
    polarity, lengths = DEVICES[device]
    process, temp = CORNERS[corner]
    fingers = round(WIDTH / FINGER)
    model = f"sky130_fd_pr__{device}"
    sign = "-" if polarity < 0 else ""
    lines = [
        f"* {model} tables at {corner}",
        f".lib {library} {process}",
        f".temp {temp}",
        "vg g 0 dc 0 ac 1",
        f"vd d 0 dc {sign}{VDS:g}",
    ]

    # Add one instance a length, each with its own drain sense
    for index, length in enumerate(lengths, 1):
        lines += [
            f"vs{index} d dx{index} dc 0",
            f"h{index} n{index} 0 vs{index} 1",
            f"x{index} dx{index} g 0 0 {model} w={WIDTH:g} l={length:g} nf={fingers} {junctions(WIDTH, fingers)}",
        ]

    # Run both noise sweeps at every bias
    low = f"lin 2 {FLICKER_HZ[0]:g} {FLICKER_HZ[1]:g} 1"
    high = "dec {} {:g} {:g} 1".format(*WHITE_SWEEP)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set appendwrite",
              "foreach vgs " + " ".join(f"{value:.3f}" for value in VGS),
              f"alter vg dc = {sign}$vgs"]
    for index in range(1, len(lengths) + 1):
        probe = f"m.x{index}.m{model}"
        lines += ["destroy all", f"noise v(n{index}) vg {low}", "setplot noise1", "let bias = $vgs"]
        lines += [f"let {name} = @{probe}[{name}]" for name in ("gm", "id", "gds", "cgg", "vth", "vdsat")]
        lines += [f"wrdata low{index}.txt bias gm id gds cgg vth vdsat onoise_spectrum onoise.{probe}.1overf",
                  "destroy all", f"noise v(n{index}) vg {high}", "setplot noise1", "let bias = $vgs",
                  f"wrdata high{index}.txt bias onoise_spectrum onoise.{probe}.1overf"]
    lines += ["end", f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(device, corner, library, work):
    folder = work / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        stale.unlink()

    # Bin on the finger width (compatibility mode hsa), as the signoff benches do
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "tables.sp").write_text(deck(device, corner, library))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "tables.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder, env=environment, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "tables.log").read_text(errors="replace")
    found = [match.group(0).strip() for match in ERROR.finditer(text)]
    if done.returncode != 0 or found or DONE not in text:
        reason = f"exit code {done.returncode}" if done.returncode else (found[0] if found else "deck did not finish")
        raise TableError(f"ngspice failed for {device} at {corner}: {reason}; see {folder / 'tables.log'}")
    return folder, time.monotonic() - start


def read_rows(path, rows, columns):
    if not path.is_file():
        raise TableError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path} cannot be read: {error}") from None
    if data.shape != (rows, columns):
        raise TableError(f"{path} holds {data.shape[0]} x {data.shape[1]} values, not {rows} x {columns}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds a NaN or an infinite value")
    return data


def white_level(frequency, density, flicker, where):

    # Read the white level at the minimum of the density rather than at a fixed 1 GHz, because the
    # body-resistor noise of long devices in weak inversion rises as f^2 from well below 1 GHz.
    lowest = int(np.argmin(density))
    rise = np.max(density[max(lowest - 1, 0):lowest + 2]) / density[lowest] - 1
    share = flicker[lowest] / density[lowest]
    if rise > FLAT:
        raise TableError(f"{where}: the noise density does not flatten, it rises by {rise:.1%} "
                         f"next to its minimum at {frequency[lowest]:.3g} Hz")
    if share > FLICKER_SHARE:
        raise TableError(f"{where}: flicker is {share:.1%} of the noise at {frequency[lowest]:.3g} Hz")
    return frequency[lowest], density[lowest] - flicker[lowest]


def tabulate(device, corner, folder):
    _, lengths = DEVICES[device]
    _, temp = CORNERS[corner]
    kelvin = temp + 273.15
    points = len(VGS)
    sweep = white_frequencies()
    tables = {}
    for index, length in enumerate(lengths, 1):
        where = f"{device} L={length:g} at {corner}"
        low = read_rows(folder / f"low{index}.txt", 2 * points, 10).reshape(points, 2, 10)
        high = read_rows(folder / f"high{index}.txt", len(sweep) * points, 4).reshape(points, len(sweep), 4)

        # Check the bias and frequency order
        if not (np.allclose(low[:, :, 1], VGS[:, None]) and np.allclose(high[:, :, 1], VGS[:, None])):
            raise TableError(f"{where}: the bias points are out of order")
        if not (np.allclose(low[:, :, 0], FLICKER_HZ) and np.allclose(high[:, :, 0], sweep, rtol=1e-6)):
            raise TableError(f"{where}: unexpected noise frequencies")

        gm, current, gds, cgg, vth, vdsat = np.abs(low[:, 0, 2:8]).T
        rows = []
        for point in np.flatnonzero(current / WIDTH >= FLOOR):
            at = f"{where}, VGS={VGS[point]:.2f} V"
            if gm[point] <= 0 or cgg[point] <= 0:
                raise TableError(f"{at}: gm or cgg is not positive")
            white_hz, white = white_level(sweep, high[point, :, 2] ** 2, high[point, :, 3] ** 2, at)

            # Check that the white level holds down to the flicker frequencies
            total = low[point, :, 8] ** 2
            flicker = low[point, :, 9] ** 2
            mismatch = np.max(np.abs(total - flicker - white)) / white
            if mismatch > THERMAL_MATCH:
                raise TableError(f"{at}: the white level at {white_hz:.3g} Hz is {mismatch:.1%} off the "
                                 "thermal noise at the flicker frequencies")
            rows.append((
                VGS[point],
                current[point] / WIDTH,
                gm[point] / current[point],
                gm[point] / (2 * math.pi * cgg[point]),
                vdsat[point],
                vth[point],
                gds[point] / current[point],
                cgg[point] / WIDTH,
                white / (4 * BOLTZMANN * kelvin * gm[point]),
                white_hz,
                *(np.sqrt(flicker) / gm[point] * math.sqrt(WIDTH * length)),
            ))
        if not rows:
            raise TableError(f"{where}: no bias point reaches {FLOOR:g} A/um, the table is empty")
        values = np.array(rows)
        if not np.all(np.isfinite(values)):
            raise TableError(f"{where}: the table holds a NaN")
        tables[length] = dict(zip(COLUMNS, values.T))
    return tables


def crossings(table, gm_id=None, vgs=None):
    if (gm_id is None) == (vgs is None):
        raise ValueError("give exactly one of gm_id and vgs")
    if gm_id is not None:

        # Search upwards from the gm/ID peak, because the pfet_01v8 curve has a second hump at the cold corners
        axis, target = table["gm_id_per_V"], gm_id
        first = int(np.argmax(axis))
    else:
        axis, target = table["vgs_V"], vgs
        first = 0
    found = []
    for row in range(first, len(axis) - 1):
        below, above = axis[row] - target, axis[row + 1] - target
        if below == 0:
            found.append((row, 0.0))
        elif below * above < 0:
            found.append((row, below / (below - above)))
    if axis[-1] == target:
        found.append((len(axis) - 2, 1.0))
    return found


def interpolate(table, gm_id=None, vgs=None):
    found = crossings(table, gm_id=gm_id, vgs=vgs)
    if not found:
        return None
    row, fraction = found[0]
    result = {}
    for name, column in table.items():
        if name in LOG_COLUMNS:
            value = math.exp(math.log(column[row]) + fraction * math.log(column[row + 1] / column[row]))
        else:
            value = column[row] + fraction * (column[row + 1] - column[row])
        result[name] = float(value)
    return result


@functools.lru_cache(maxsize=None)
def load(device, length, corner, folder=OUT):
    path = Path(folder) / f"{table_name(device, float(length), corner)}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}, run make tables")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    names = lines[0].split(",")
    values = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    return {name: values[:, column] for column, name in enumerate(names)}


def lookup(device, length, corner, gm_id=None, vgs=None, folder=OUT):
    """Every column of one table at a gm/ID (1/V) or a VGS (V), interpolated.

    Where gm/ID takes the asked value more than once above its peak, the lowest VGS is used.
    """
    device = device.removeprefix("sky130_fd_pr__")
    result = interpolate(load(device, length, corner, folder), gm_id=gm_id, vgs=vgs)
    if result is None:
        asked = f"gm/ID {gm_id:g}" if gm_id is not None else f"VGS {vgs:g} V"
        raise ValueError(f"{asked} lies outside the {device} L={length:g} table at {corner}")
    return result


def write_atomic(path, text):
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def csv_text(device, length, corner, table, version):
    process, temp = CORNERS[corner]
    fingers = round(WIDTH / FINGER)
    lines = [
        "# Generated by tools/tables.py, do not edit",
        f"# sky130_fd_pr__{device} W={WIDTH:g} um ({fingers} x {FINGER:g} um) L={length:g} um, "
        f"{process} at {temp} C, VDS={VDS:g} V, source and bulk at 0, {version}",
        "# Voltages are in the device's own polarity (for a pfet, VGS is VS - VG). "
        f"Rows start where ID/W reaches {FLOOR:g} A/um.",
        "# gamma is S_id_white/(4kT gm), with S_id_white taken at white_Hz. Flicker is "
        "sqrt(S_id(f) - S_id_white)/gm scaled to a 1 um^2 gate.",
        ",".join(COLUMNS),
    ]
    for row in zip(*table.values()):
        lines.append(",".join(form.format(value) for form, value in zip(COLUMNS.values(), row)))
    return "\n".join(lines) + "\n"


def summary_text(tables, version, elapsed):
    lines = [
        "SKY130 device tables",
        "",
        f"Generated by tools/tables.py with {version} in {elapsed:.0f} s, do not edit.",
        f"Every device is W={WIDTH:g} um in {FINGER:g} um fingers at VDS={VDS:g} V, with source and bulk at 0.",
        "Voltages are in the device's own polarity. Flicker is referred to the gate and scaled to a 1 um^2 gate.",
        "",
    ]
    header = (f"{'L um':>5} {'gm/ID':>6} {'ID/W A/um':>10} {'VGS V':>6} {'VDsat V':>7} {'fT Hz':>9} "
              f"{'gamma':>6} {'fl 150k V/rtHz':>14} {'fl 1M V/rtHz':>13}")
    repeated = False
    for device, (_, lengths) in DEVICES.items():
        for corner, (process, temp) in CORNERS.items():
            lines += [f"{device} at {corner} ({process}, {temp} C)", header]
            for length in lengths:
                table = tables[device, corner][length]
                for level in LEVELS:
                    row = interpolate(table, gm_id=level)
                    if row is None:
                        lines.append(f"{length:>5g} {level:>6g}   not reached, "
                                     f"gm/ID spans {table['gm_id_per_V'].min():.1f} to "
                                     f"{table['gm_id_per_V'].max():.1f}")
                        continue
                    twice = len(crossings(table, gm_id=level)) > 1
                    repeated |= twice
                    lines.append(
                        f"{length:>5g} {level:>6g} {row['id_w_A_per_um']:>10.3e} {row['vgs_V']:>6.3f} "
                        f"{row['vdsat_V']:>7.3f} {row['ft_Hz']:>9.3e} {row['gamma']:>6.3f} "
                        f"{row['flicker_150kHz_V_per_rtHz_1um2']:>14.3e} "
                        f"{row['flicker_1MHz_V_per_rtHz_1um2']:>13.3e}" + " *" * twice)
            lines.append("")
    if repeated:
        lines.append("* gm/ID takes this value at more than one VGS above its peak. The lowest VGS is listed.")
    return "\n".join(lines) + "\n"


def build(output, jobs):
    start = time.monotonic()
    library = model_library()
    version = ngspice_version()
    work = output / "ngspice"
    work.mkdir(parents=True, exist_ok=True)

    # Remove earlier results so that a failed run leaves no table behind
    for old in list(output.glob("*.csv")) + [output / "summary.txt"]:
        old.unlink(missing_ok=True)

    runs = [(device, corner) for device in DEVICES for corner in CORNERS]
    print(f"tables: {len(runs)} ngspice runs of {len(VGS)} bias points, {jobs} at a time, {version}", flush=True)

    def one(run):
        device, corner = run
        folder, seconds = simulate(device, corner, library, work)
        return tabulate(device, corner, folder), seconds

    tables = {}
    failures = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run: pool.submit(one, run) for run in runs}
        for count, (run, future) in enumerate(futures.items(), 1):
            device, corner = run
            try:
                result, seconds = future.result()
            except (TableError, OSError, ValueError) as error:
                failures += 1
                print(f"tables: [{count}/{len(runs)}] {device} at {corner} FAILED: {error}", flush=True)
                continue
            tables[run] = result
            sizes = ", ".join(f"L={length:g} {len(table['vgs_V'])} rows" for length, table in result.items())
            print(f"tables: [{count}/{len(runs)}] {device} at {corner} in {seconds:.1f} s: {sizes}", flush=True)
    if failures:
        raise TableError(f"{failures} of {len(runs)} runs failed, so no table was written")

    # Write the tables, then the summary
    for (device, corner), result in tables.items():
        for length, table in result.items():
            write_atomic(output / f"{table_name(device, length, corner)}.csv",
                         csv_text(device, length, corner, table, version))
    elapsed = time.monotonic() - start
    write_atomic(output / "summary.txt", summary_text(tables, version, elapsed))
    print(f"tables: wrote {sum(len(result) for result in tables.values())} tables and summary.txt "
          f"to {output} in {elapsed:.0f} s", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Tabulate SKY130 device figures for sizing.")
    parser.add_argument("--out", type=Path, default=OUT, help="output folder (default build/tables)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    arguments = parser.parse_args()
    try:
        build(arguments.out.resolve(), max(1, min(arguments.jobs, MAX_JOBS)))
    except TableError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
