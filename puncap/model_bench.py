# Model bench: block runs, the model, and the whole chain's .noise

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from puncap import blocks, model, noise, response
from puncap.rawfile import RawFileError, read_plot, read_plots

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
CORE = ROOT / "circuit" / "puncap_core.sp"
BAND = (150e3, 1.7e6)
SPOT = 1e6

# chain nets that bias the block decks
OPERATING_POINT = {
    "v_gate": "v(in)",
    "v_so": "v(xdut.loop)",
    "v_dn": "v(xdut.xcore.xinput.dn)",
    "v_ncg": "v(xdut.xcore.ncg)",
    "v_pload": "v(xdut.xcore.pload)",
    "v_pcasc": "v(xdut.xcore.pcasc)",
    "v_pfol": "v(xdut.xcore.pfol)",
    "v_settle": "v(xdut.xcore.settle)",
}
BLOCK_DECKS = ["unit", "cascode", "input", "load", "feedback", "follower", "bias"]


class BenchError(RuntimeError):
    """A simulation of the model bench that failed."""


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def run_deck(name, folder, fields):
    """Fill a deck's path fields, run it in folder with ngspice, and fail on any error it reports."""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in fields.items():
        text = text.replace("{" + key + "}", str(value))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for stale in folder.glob(f"{name}*.raw"):
        stale.unlink()
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}), see {log}")


def core_wires(path=CORE):
    """The core's estimated wire capacitors, keyed c_wire_<net>."""
    wires = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("cwire"):
            continue
        net = next((node for node in fields[1:3] if node not in ("vss", "vdd", "0")), None)
        if net is not None:
            wires[f"c_wire_{net}"] = blocks.spice_number(fields[3])
    for net in ("in", "so", "fb", "out"):
        if f"c_wire_{net}" not in wires:
            raise BenchError(f"{path} has no estimated wire capacitor on {net}")
    return wires


def core_devices(netlist, drain, gate):
    """The nfets of puncap_input in netlist on the given drain and gate nets: their count and the first one's model and sizes."""
    lines = pathlib.Path(netlist).read_text().splitlines()
    inside, units = False, []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1:
            inside = fields[1] == "puncap_input"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0].lower().startswith(("x", "m")) and len(fields) > 5 \
                and fields[1] == drain and fields[2] == gate and "nfet" in fields[5]:
            units.append(fields)
    if not units:
        raise BenchError(f"{netlist} holds no nfet of puncap_input from {drain} with its gate on {gate}")
    return len(units), " ".join(units[0][5:])


def write_device(folder, name, line):
    (folder / f"{name}.spice").write_text(
        f"* one device of puncap_input, copied from the netlist that signoff gives\n"
        f".subckt {name} drain gate source body\n"
        f"xdevice drain gate source body {line}\n"
        f".ends {name}\n")


def write_operating_point(folder, op_plot, counts, wires, temperature):
    values = {}
    for name, net in OPERATING_POINT.items():
        try:
            values[name] = float(op_plot.vector(net)[0])
        except RawFileError as error:
            raise BenchError(f"chain: {error}") from None
    lines = ["* operating point of the whole chain, written by puncap.model_bench"]
    lines += [f".param {name}={value:.9g}" for name, value in values.items()]
    lines += [f".param {name}={value:.6g}" for name, value in wires.items()]
    lines += [f".param {name}={count}" for name, count in counts.items()]
    lines += [f".param temperature={temperature:g}"]
    (folder / "operating_point.spice").write_text("\n".join(lines) + "\n")
    return values


def chain_figures(folder):
    """Noise, band noise and gain of the whole chain's own runs."""
    spectrum = read_plot(folder / "chain_noise.raw", blocks.NOISE_PLOT)
    frequency = spectrum["frequency"]
    density = spectrum["inoise_spectrum"]
    ac = read_plot(folder / "chain_ac.raw", blocks.AC_PLOT)
    transfer = ac["v(out)"] / ac["v(emf)"]
    return {
        "frequency": frequency,
        "density": density,
        "band": noise.band_noise(frequency, density, *BAND),
        "spot": noise.density_at(frequency, density, SPOT),
        "gain_frequency": ac["frequency"].real,
        "gain": transfer,
        "gain_db": response.gain_db(ac["frequency"].real, transfer, SPOT),
    }


def figures_of(stage, sweep, check, chain):
    band = stage.band_noise(*BAND)
    optimum, optimum_noise = model.optimum_units(stage, sweep, *BAND)
    unit = stage.unit
    thermal = unit.noise.white(unit.gm, stage.temperature)
    corner = (unit.noise.flicker / thermal) ** (1 / unit.noise.exponent)
    loop = np.interp(SPOT, stage.frequency, np.abs(stage.loop_gain))
    return {
        "error_db": abs(20 * np.log10(band / chain["band"])),
        "model_noise_uv": band * 1e6,
        "sim_noise_uv": chain["band"] * 1e6,
        "model_noise_1mhz_nv": stage.density_at(SPOT) * 1e9,
        "sim_noise_1mhz_nv": chain["spot"] * 1e9,
        "model_gain_db": stage.gain_db(SPOT),
        "sim_gain_db": chain["gain_db"],
        "gain_error_db": stage.gain_db(SPOT) - stage.ideal_gain_db(),
        "loop_gain_db": 20 * np.log10(loop),
        "gamma": unit.noise.gamma,
        "flicker_exponent": unit.noise.exponent,
        "flicker_corner_khz": corner / 1e3,
        "gm_ms": float(np.abs(stage.gm[0])) * 1e3,
        "cin_pf": stage.c_in * 1e12,
        "cp_chip_pf": stage.c_parasitic * 1e12,
        "cf_pf": stage.c_feedback * 1e12,
        "thermal_optimum_pf": stage.c_source / 3 * 1e12,
        "flicker_optimum_pf": stage.c_source * 1e12,
        "optimum_units": optimum,
        "optimum_cin_pf": stage.with_units(optimum, sweep).c_in * 1e12,
        "optimum_noise_uv": optimum_noise * 1e6,
        "unit_fit_db": check["unit_fit_db"],
        "core_input_ratio": check["core_input_ratio"],
    }


def record(folder, stage, sweep, chain, figures):
    """Spectra and the width curve for the datasheet's plots, as JSON beside the runs."""
    total = stage.units * stage.unit.current
    low, high = sweep.current_range
    counts = np.geomspace(total / high, total / low, 60)
    terms = stage.terms()
    data = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "units": stage.units,
        "unit_cgg": stage.unit.cgg,
        "figures": figures,
        "frequency": stage.frequency.tolist(),
        "model_density": stage.density().tolist(),
        "model_terms": {name: np.sqrt(value).tolist() for name, value in terms.items()},
        "model_gain_db": (20 * np.log10(np.abs(stage.gain()))).tolist(),
        "sim_frequency": chain["frequency"].tolist(),
        "sim_density": chain["density"].tolist(),
        "sim_gain_frequency": chain["gain_frequency"].tolist(),
        "sim_gain_db": (20 * np.log10(np.abs(chain["gain"]))).tolist(),
        "width_units": counts.tolist(),
        "width_cin": [stage.with_units(count, sweep).c_in for count in counts],
        "width_noise": model.width_curve(stage, sweep, counts, *BAND).tolist(),
    }
    (folder / "model.json").write_text(json.dumps(data, indent=1) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="block runs, the model and the whole chain's .noise")
    parser.parse_args(arguments)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    try:
        fields = {"header": header, "netlist": netlist, "root": ROOT}
        shutil.copyfile(DECKS / "source.spice", folder / "source.spice")

        # run the whole chain first, because its operating point biases every block
        progress("whole chain: operating point, ac and noise")
        run_deck("chain", folder, fields)
        op_plot = read_plot(folder / "chain_op.raw", blocks.OP_PLOT)
        units, unit_line = core_devices(netlist, "dn", "gate")
        cascodes, cascode_line = core_devices(netlist, "so", "ncg")
        write_device(folder, "input_unit", unit_line)
        write_device(folder, "cascode_unit", cascode_line)
        counts = {"input_units": units, "cascode_units": cascodes}
        write_operating_point(folder, op_plot, counts, core_wires(), temperature)

        # run each block alone at that point
        for name in BLOCK_DECKS:
            progress(f"block {name}")
            run_deck(name, folder, fields)

        # build the model and compare it with the chain
        progress("model")
        stage, sweep, check = blocks.read_stage(folder)
        chain = chain_figures(folder)
        figures = figures_of(stage, sweep, check, chain)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise BenchError(f"{name} came out as {value}")
        record(folder, stage, sweep, chain, figures)
    except (BenchError, model.ModelError, RawFileError, noise.NoiseError, response.ResponseError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
