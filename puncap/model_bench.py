# Model bench: block runs, the model, and the whole chain's .noise

import argparse
import dataclasses
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from puncap import blocks, model, noise, response
from puncap.rawfile import RawFileError, read_plot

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
BLOCK_DECKS = ["unit", "cascode", "capacitor", "feedback", "load", "follower", "bias", "input"]

# the drawn core's own runs against the model's sums of its blocks
CONSISTENCY_PAIRS = [
    ("core_gate_pf", "model_core_gate_pf"),
    ("core_drain_gain", "model_drain_gain"),
    ("core_gm_ms", "model_gm_ms"),
    ("core_gout_us", "model_gout_us"),
]
PAIR_TOLERANCE = 0.005
NOISE_RATIOS = ["core_noise_ratio", "resistor_noise_ratio"]
NOISE_RATIO_RANGE = (0.99, 1.01)

# where each of the core's capacitors goes in the model, by the nets it joins once vss and ncg are ground
# and fb is so, which puncap joins
GROUND_NETS = {"vss", "ncg", "0", "gnd"}
WIRING_PLACES = {
    frozenset({"gate"}): "cx_gate",
    frozenset({"gate", "dn"}): "cx_gate_drain",
    frozenset({"gate", "so"}): "cx_gate_feedback",
    frozenset({"dn"}): "cx_drain",
    frozenset({"dn", "so"}): "cx_drain_so",
    frozenset({"so"}): "cx_so",
}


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


def input_cell(netlist):
    """The element lines of puncap_input in netlist, with continuation lines joined."""
    joined = []
    for line in pathlib.Path(netlist).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, elements = False, []
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1:
            inside = fields[1] == "puncap_input"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            elements.append(fields)
    if not elements:
        raise BenchError(f"{netlist} holds no subcircuit puncap_input")
    return elements


def core_devices(netlist, drain, gate):
    """The nfets of puncap_input in netlist on the given drain and gate nets: their count and the first one's model and sizes."""
    units = [fields for fields in input_cell(netlist)
             if fields[0].lower().startswith(("x", "m")) and len(fields) > 5
             and fields[1] == drain and fields[2] == gate and "nfet" in fields[5]]
    if not units:
        raise BenchError(f"{netlist} holds no nfet of puncap_input from {drain} with its gate on {gate}")
    return len(units), " ".join(units[0][5:])


def core_capacitors(netlist):
    """The feedback capacitor's MIM lines, and the core's other capacitors summed by what they join in the model."""
    mim, wiring = [], {name: 0.0 for name in WIRING_PLACES.values()}
    for fields in input_cell(netlist):
        name = fields[0].lower()
        if name.startswith("x") and len(fields) > 3 and "cap_mim" in fields[3]:
            if {fields[1], fields[2]} != {"gate", "fb"}:
                raise BenchError(f"{netlist}: MIM capacitor {fields[0]} joins {fields[1]} and {fields[2]}, "
                                 f"not gate and fb")
            mim.append(fields)
            continue
        if not name.startswith("c"):
            continue
        if len(fields) < 4:
            raise BenchError(f"{netlist}: capacitor line '{' '.join(fields)}' has no value")
        try:
            value = blocks.spice_number(fields[3])
        except ValueError as error:
            raise BenchError(f"{netlist}: capacitor {fields[0]}: {error}") from None
        ends = [{"fb": "so"}.get(net, net) for net in fields[1:3]]
        if ends[0] == ends[1] or all(net in GROUND_NETS for net in ends):
            continue
        key = WIRING_PLACES.get(frozenset(net for net in ends if net not in GROUND_NETS))
        if key is None:
            raise BenchError(f"{netlist}: capacitor {fields[0]} joins {fields[1]} and {fields[2]}, "
                             f"which the model has no place for")
        wiring[key] += value
    if not mim:
        raise BenchError(f"{netlist} holds no MIM capacitor of puncap_input between gate and fb")
    return mim, wiring


def write_device(folder, name, line):
    (folder / f"{name}.spice").write_text(
        f"* one device of puncap_input, copied from the netlist that signoff gives\n"
        f".subckt {name} drain gate source body\n"
        f"xdevice drain gate source body {line}\n"
        f".ends {name}\n")


def write_capacitor(folder, mim):
    lines = ["* the feedback capacitor of puncap_input, copied from the netlist that signoff gives",
             ".subckt feedback_capacitor gate fb"]
    lines += [" ".join(fields) for fields in mim]
    lines += [".ends feedback_capacitor"]
    (folder / "feedback_capacitor.spice").write_text("\n".join(lines) + "\n")


def write_operating_point(folder, op_plot, counts, wires, temperature):
    values = {}
    for name, net in OPERATING_POINT.items():
        try:
            values[name] = float(op_plot.vector(net)[0])
        except RawFileError as error:
            raise BenchError(f"chain: {error}") from None
    lines = ["* operating point of the whole chain and the core's wiring, written by puncap.model_bench"]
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


def term_figures(stage):
    """Each term's band noise in uVrms and its density at 1 MHz in nV/rtHz, at the EMF."""
    figures = {}
    for name in stage.terms():
        figures[f"term_{name}_uv"] = stage.band_noise(*BAND, names=[name]) * 1e6
        figures[f"term_{name}_1mhz_nv"] = stage.density_at(SPOT, names=[name]) * 1e9
    return figures


def checks(stage, measured):
    """The model's sums beside what the blocks' own runs read, none of which enters the model."""
    at = int(np.argmin(np.abs(stage.frequency - SPOT)))
    omega = 2 * np.pi * stage.frequency[at]
    core, predicted = measured["core"], stage.core()
    into_gate, _, _ = stage.resistor.noise(stage.omega, stage.temperature)
    band = (stage.frequency >= BAND[0]) & (stage.frequency <= BAND[1])
    return {
        "unit_fit_db": measured["unit_fit_db"],
        "resistor_fit_db": measured["resistor_fit_db"],
        "resistor_noise_ratio": float(np.sqrt(np.mean(measured["resistor_noise"][band] / into_gate[band]))),
        "load_gout_us": float(measured["load_admittance"].real[0]) * 1e6,
        "follower_line_held_loss_db": float(-20 * np.log10(np.abs(measured["follower_line_held"][at]))),
        "core_gate_pf": float(core["y_gate"][at].imag) / omega * 1e12,
        "model_core_gate_pf": float(predicted["y_gate"][at].imag) / omega * 1e12,
        "core_drain_gain": float(core["drain_gain"][0].real),
        "model_drain_gain": float(predicted["drain_gain"][0].real),
        "core_gm_ms": float(np.abs(core["gm"][0])) * 1e3,
        "model_gm_ms": float(np.abs(predicted["gm"][0])) * 1e3,
        "core_gout_us": float(core["y_out"][0].real) * 1e6,
        "model_gout_us": float(predicted["y_out"][0].real) * 1e6,
        "core_noise_ratio": float(np.sqrt(np.mean(core["units_noise"] / predicted["units_noise"]))),
    }


def inconsistencies(check):
    """The pairs and noise ratios of check that differ by more than the bench allows, as sentences."""
    found = []
    for core, predicted in CONSISTENCY_PAIRS:
        measured, model_value = check[core], check[predicted]
        if not (np.isfinite(measured) and np.isfinite(model_value)) or measured == 0:
            found.append(f"{core} = {measured:.6g} against {predicted} = {model_value:.6g} cannot be compared")
            continue
        difference = model_value / measured - 1
        if abs(difference) > PAIR_TOLERANCE:
            found.append(f"{predicted} = {model_value:.6g} differs from {core} = {measured:.6g} "
                         f"by {100 * difference:+.2f} %")
    low, high = NOISE_RATIO_RANGE
    for name in NOISE_RATIOS:
        if not low <= check[name] <= high:
            found.append(f"{name} = {check[name]:.6g} lies outside {low} to {high}")
    return found


def figures_of(stage, sweep, check, chain):
    band = stage.band_noise(*BAND)
    optimum, optimum_noise = model.optimum_units(stage, sweep, *BAND)
    unit, cascode, resistor = stage.unit, stage.cascode, stage.resistor
    thermal = unit.noise.white(unit.gm, stage.temperature)
    corner = (unit.noise.flicker / thermal) ** (1 / unit.noise.exponent)
    at = int(np.argmin(np.abs(stage.frequency - SPOT)))
    equation_17 = noise.band_noise(stage.frequency, np.sqrt(stage.equation_17()), *BAND)
    input_band = stage.band_noise(*BAND, names=["input_thermal", "input_flicker"])
    figures = {
        "error_db": abs(20 * np.log10(band / chain["band"])),
        "model_noise_uv": band * 1e6,
        "sim_noise_uv": chain["band"] * 1e6,
        "model_noise_1mhz_nv": stage.density_at(SPOT) * 1e9,
        "sim_noise_1mhz_nv": chain["spot"] * 1e9,
        "model_gain_db": stage.gain_db(SPOT),
        "sim_gain_db": chain["gain_db"],
        "gain_error_db": stage.gain_db(SPOT) - stage.ideal_gain_db(),
        "loop_gain_db": 20 * np.log10(np.abs(stage.loop_gain()[at])),
        "follower_loss_db": -20 * np.log10(np.abs(stage.follower[at])),
        "gamma": unit.noise.gamma,
        "flicker_exponent": unit.noise.exponent,
        "flicker_corner_khz": corner / 1e3,
        "unit_gm_ms": unit.gm * 1e3,
        "unit_cgg_pf": unit.cgg * 1e12,
        "unit_cgd_pf": unit.cgd * 1e12,
        "gm_ms": stage.units * unit.gm * 1e3,
        "stage_gm_ms": float(np.abs(stage.gm()[0])) * 1e3,
        "cascode_gms_ms": cascode.gms * 1e3,
        "cascode_gds_us": cascode.gds * 1e6,
        "drain_gain": float(np.real(stage.drain_gain()[0])),
        "gout_us": float(np.real(stage.y_out()[0] + stage.y_so[0])) * 1e6,
        "ca_pf": stage.c_antenna * 1e12,
        "cp_pf": stage.c_cable * 1e12,
        "cf_pf": stage.c_feedback * 1e12,
        "cin_pf": stage.c_in * 1e12,
        "cw_pf": stage.c_w * 1e12,
        "cw_drawn_pf": (stage.c_w - stage.wiring.gate_wire) * 1e12,
        "c_resistor_pf": stage.c_resistor * 1e12,
        "cp_chip_pf": (stage.c_w + stage.c_resistor) * 1e12,
        "c_miller_pf": stage.c_miller * 1e12,
        "noise_gain": stage.noise_gain_17,
        "r_mohm": resistor.r / 1e6,
        "r_line_pf": resistor.c_line * 1e12,
        "bypass_gate_ff": resistor.c_gate_end * 1e15,
        "equation_17_uv": equation_17 * 1e6,
        "input_uv": input_band * 1e6,
        "thermal_optimum_pf": stage.thermal_optimum * 1e12,
        "flicker_optimum_pf": stage.flicker_optimum * 1e12,
        "optimum_units": optimum,
        "optimum_cin_pf": stage.with_units(optimum, sweep).c_in * 1e12,
        "optimum_noise_uv": optimum_noise * 1e6,
    }
    figures.update(term_figures(stage))
    figures.update({f"check_{name}": value for name, value in check.items()})
    return figures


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


def check_finite(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} came out as {value}")


def simulate(folder, header, netlist, temperature):
    """Run the chain, then each block at its operating point, and return the model's figures."""
    fields = {"header": header, "netlist": netlist, "root": ROOT}
    shutil.copyfile(DECKS / "source.spice", folder / "source.spice")

    # run the whole chain first, because its operating point biases every block
    progress("whole chain: operating point, ac and noise")
    run_deck("chain", folder, fields)
    op_plot = read_plot(folder / "chain_op.raw", blocks.OP_PLOT)
    units, unit_line = core_devices(netlist, "dn", "gate")
    cascodes, cascode_line = core_devices(netlist, "so", "ncg")
    mim, wiring = core_capacitors(netlist)
    write_device(folder, "input_unit", unit_line)
    write_device(folder, "cascode_unit", cascode_line)
    write_capacitor(folder, mim)
    counts = {"input_units": units, "cascode_units": cascodes}
    write_operating_point(folder, op_plot, counts, {**core_wires(), **wiring}, temperature)

    # run each block alone at that point
    for name in BLOCK_DECKS:
        progress(f"block {name}")
        run_deck(name, folder, fields)
    return evaluate(folder)


def evaluate(folder, cgg_scale=1.0, units=None, judge=True):
    """The model from the block runs in folder against the chain's runs, optionally with Cgg scaled or N changed.

    With judge set, a model that disagrees with the drawn core's own runs is an error, because then a block
    deck and the core describe different circuits and the agreement with the chain proves nothing.
    """
    progress("model")
    stage, sweep, measured = blocks.read_stage(folder)
    if cgg_scale != 1.0:
        stage = stage.with_unit(cgg=stage.unit.cgg * cgg_scale)
        sweep = model.UnitSweep([dataclasses.replace(unit, cgg=unit.cgg * cgg_scale) for unit in sweep.units])
    if units is not None:
        stage = stage.with_units(units, sweep)
    chain = chain_figures(folder)
    check = checks(stage, measured)
    figures = figures_of(stage, sweep, check, chain)
    check_finite(figures)

    # hold the blocks to the drawn core
    found = inconsistencies(check)
    if found and judge:
        raise BenchError("the model's blocks disagree with the drawn core's own runs: " + "; ".join(found))
    for sentence in found:
        progress(f"not judged: {sentence}")
    return stage, sweep, chain, figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="block runs, the model and the whole chain's .noise")
    parser.add_argument("--again", metavar="FOLDER", type=pathlib.Path,
                        help="evaluate the model again from the block runs of an earlier run in FOLDER, "
                             "without signoff or ngspice")
    parser.add_argument("--cgg-scale", type=float, default=1.0, help="with --again: scale every unit's Cgg")
    parser.add_argument("--units", type=float, help="with --again: spread the stage current over this many units")
    options = parser.parse_args(arguments)
    if options.again is None and (options.cgg_scale != 1.0 or options.units is not None):
        parser.error("--cgg-scale and --units need --again")

    try:
        if options.again is not None:
            changed = options.cgg_scale != 1.0 or options.units is not None
            stage, sweep, chain, figures = evaluate(options.again, options.cgg_scale, options.units,
                                                    judge=not changed)
        else:
            try:
                folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
                header = os.environ["SIGNOFF_HEADER"]
                netlist = os.environ["SIGNOFF_NETLIST"]
                temperature = float(os.environ["SIGNOFF_TEMP"])
            except KeyError as error:
                print(f"model: {error.args[0]} is not set; run this bench through signoff", file=sys.stderr)
                return 2
            stage, sweep, chain, figures = simulate(folder, header, netlist, temperature)
            record(folder, stage, sweep, chain, figures)
    except (BenchError, model.ModelError, RawFileError, noise.NoiseError, response.ResponseError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
