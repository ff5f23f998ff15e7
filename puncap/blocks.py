# Model parameters from the block runs of the model bench

import math
import pathlib
import re

import numpy as np

from puncap import contrib
from puncap.model import ModelError, Stage, Unit, UnitSweep, fit_drain_noise
from puncap.rawfile import RawFileError, read_plots

OP_PLOT = "Operating Point"
AC_PLOT = "AC Analysis"
NOISE_PLOT = "Noise Spectral Density Curves"

# the plots that each block run writes, in order
RUNS = {
    "input": [AC_PLOT, AC_PLOT, AC_PLOT, AC_PLOT, NOISE_PLOT],
    "load": [NOISE_PLOT],
    "feedback": [AC_PLOT, AC_PLOT, NOISE_PLOT],
    "follower": [AC_PLOT, NOISE_PLOT],
    "bias": [OP_PLOT, AC_PLOT, NOISE_PLOT, NOISE_PLOT, NOISE_PLOT],
    "cascode": [NOISE_PLOT],
}
UNIT_RUN = [OP_PLOT, AC_PLOT, NOISE_PLOT]

# (term, device path prefix) for the devices of each block's noise run
DEVICE_GROUPS = {
    "input": [("input_core", "xinput.xmin"), ("input_core", "xinput.xin")],
    "load": [("load", "xload.xld"), ("load_cascode", "xload.xlc")],
    "feedback": [("resistor", "xfeedback.")],
    "follower": [("follower", "xfollower.xfol"), ("source", "xfollower.xsrc"), ("output_load", "rl")],
    "bias": [("bias", "xbias."), ("bias", "xcascode."), ("bias", "xsettle.")],
}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
PARAM_LINE = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class BlockRunError(ModelError):
    """A block run that is missing, cut short or not what its deck writes."""

    def __init__(self, block, reason):
        super().__init__(f"block run '{block}': {reason}")
        self.block = block
        self.reason = reason


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def read_params(path):
    """The .param assignments of a SPICE file, as numbers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockRunError(path.stem, f"{path} is missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = PARAM_LINE.match(line.strip())
        if not match:
            continue
        for name, value in ASSIGNMENT.findall(match.group(1)):
            try:
                params[name.lower()] = spice_number(value)
            except ValueError as error:
                raise BlockRunError(path.stem, f"{path}:{number}: {error}") from None
    return params


def need(params, name, where):
    if name not in params:
        raise BlockRunError(where, f"has no parameter '{name}'")
    return params[name]


def block_plots(folder, block, expected):
    """The plots of one block run, checked against the analyses that its deck runs."""
    path = pathlib.Path(folder) / f"{block}.raw"
    if not path.is_file():
        raise BlockRunError(block, f"{path} is missing, so the block was not simulated")
    try:
        plots = read_plots(path)
    except RawFileError as error:
        raise BlockRunError(block, error.reason) from None
    names = [plot.name for plot in plots]
    if len(plots) % len(expected) or names != expected * (len(plots) // len(expected)):
        raise BlockRunError(block, f"holds the plots {names}, where the deck writes {expected}")
    return plots


def vector(plot, block, name):
    try:
        return plot.vector(name)
    except RawFileError as error:
        raise BlockRunError(block, error.reason) from None


def device_power(plot, block):
    """Each device's output noise power, keyed by its instance path, checked against the total."""
    totals = contrib.device_totals(plot.vectors)
    if not totals:
        raise BlockRunError(block, "its noise run holds no device contributions; run .noise with ptspersum")
    output = vector(plot, block, "onoise_spectrum") ** 2
    summed = sum(value ** 2 for value in totals.values())
    worst = float(np.max(np.abs(summed / output - 1)))
    if worst > 0.01:
        raise BlockRunError(block, f"device contributions miss the output noise by {worst:.1%}")
    power = {}
    for name, value in totals.items():
        power[instance_path(name)] = value ** 2
    return power


def instance_path(name):
    """The instance path of a device's noise vector: onoise.m.xload.xld1.m... or onoise_r.x.. or onoise_rl."""
    rest = name[len("onoise"):].lstrip("._")
    kind, dot, path = rest.partition(".")
    if dot and len(kind) == 1:
        return path
    return rest


def grouped_power(plot, block):
    """Output noise power of each term of a block, in the block's output unit squared per Hz."""
    groups = {}
    for path, power in device_power(plot, block).items():
        for term, prefix in DEVICE_GROUPS[block]:
            if path.startswith(prefix):
                groups[term] = groups.get(term, 0.0) + power
                break
    return groups


def frequency_of(plot, block, grid=None):
    frequency = np.real(vector(plot, block, "frequency"))
    if grid is not None and (len(frequency) != len(grid) or not np.allclose(frequency, grid, rtol=1e-6)):
        raise BlockRunError(block, "its sweep is not on the frequency grid of the other blocks")
    return frequency


def read_unit_sweep(folder, temperature):
    """The unit's figures at each gate step: current, gm at the lowest frequency, Cgg at 1 MHz, drain noise fit."""
    plots = block_plots(folder, "unit", UNIT_RUN)
    units, gates, misfits = [], [], []
    for index in range(0, len(plots), 3):
        operating_point, response, spectrum = plots[index:index + 3]
        current = -float(vector(operating_point, "unit", "i(vdrain)")[0])
        gate = float(vector(operating_point, "unit", "v(gate)")[0])
        frequency = frequency_of(response, "unit")
        drain = vector(response, "unit", "i(vdrain)")
        gm = abs(float(np.real(drain[0])))
        gate_current = -vector(response, "unit", "i(vgate)")
        cgg = float(np.interp(1e6, frequency, gate_current.imag / (2 * np.pi * frequency)))
        drain_noise, misfit = fit_drain_noise(frequency_of(spectrum, "unit"),
                                              vector(spectrum, "unit", "onoise_spectrum"), gm, temperature)
        units.append(Unit(current=current, gm=gm, cgg=cgg, noise=drain_noise))
        gates.append(gate)
        misfits.append(misfit)
    return units, gates, misfits


def read_stage(folder):
    """The stage's model from the block runs in folder, with the unit sweep and the fit's worst misfit in dB."""
    folder = pathlib.Path(folder)
    params = read_params(folder / "operating_point.spice")
    source = read_params(folder / "source.spice")
    temperature = need(params, "temperature", "operating_point") + 273.15
    units_count = int(round(need(params, "input_units", "operating_point")))
    cascodes_count = int(round(need(params, "cascode_units", "operating_point")))

    # one unit, at the chain's gate voltage and at the steps around it
    units, gates, misfits = read_unit_sweep(folder, temperature)
    gate = need(params, "v_gate", "operating_point")
    nominal = int(np.argmin(np.abs(np.array(gates) - gate)))
    if abs(gates[nominal] - gate) > 1e-6:
        raise BlockRunError("unit", f"no step sits at the chain's gate voltage {gate:.6g} V")
    unit = units[nominal]
    sweep = UnitSweep(units)

    # input core: gate, so, fb and ncg driven in turn, then its noise into so
    core = block_plots(folder, "input", RUNS["input"])
    frequency = frequency_of(core[0], "input")
    omega = 2 * np.pi * frequency
    y_gate_core = -vector(core[0], "input", "i(vgate)")
    gm_core = -vector(core[0], "input", "i(vso)")
    y_cf = vector(core[0], "input", "i(vfb)")
    drain_swing = vector(core[0], "input", "v(xinput.dn)")
    y_so_core = -vector(core[1], "input", "i(vso)")
    y_so_gate = vector(core[1], "input", "i(vgate)")
    y_fb_core = -vector(core[2], "input", "i(vfb)")
    y_cf_reverse = vector(core[2], "input", "i(vgate)")
    ncg_to_so = np.abs(vector(core[3], "input", "i(vso)"))
    y_gate_drain = vector(core[3], "input", "i(vgate)") / vector(core[3], "input", "v(xinput.dn)")
    y_miller = -y_gate_drain * drain_swing
    core_noise = grouped_power(core[4], "input")
    frequency_of(core[4], "input", frequency)

    # one cascode's channel noise
    cascode = block_plots(folder, "cascode", RUNS["cascode"])
    frequency_of(cascode[0], "cascode", frequency)
    cascode_noise = cascodes_count * vector(cascode[0], "cascode", "onoise_spectrum") ** 2

    # feedback resistor and its bypass, both ends driven in turn
    resistor = block_plots(folder, "feedback", RUNS["feedback"])
    frequency_of(resistor[0], "feedback", frequency)
    y_r_gate = -vector(resistor[0], "feedback", "i(vgate)")
    y_r = vector(resistor[0], "feedback", "i(vfb)")
    y_r_fb = -vector(resistor[1], "feedback", "i(vfb)")
    resistor_noise = grouped_power(resistor[2], "feedback")

    # load, follower and bias lines
    load = block_plots(folder, "load", RUNS["load"])
    frequency_of(load[0], "load", frequency)
    load_noise = grouped_power(load[0], "load")

    follower = block_plots(folder, "follower", RUNS["follower"])
    frequency_of(follower[0], "follower", frequency)
    follower_gain = vector(follower[0], "follower", "v(out)")
    follower_noise = grouped_power(follower[1], "follower")

    bias = block_plots(folder, "bias", RUNS["bias"])
    if float(vector(bias[0], "bias", "ibias_ua")[0]) < 1:
        raise BlockRunError("bias", "its operating point fell into the zero-current state")
    for plot in bias[1:]:
        frequency_of(plot, "bias", frequency)
    y_stage = -vector(bias[1], "bias", "i(vso)")
    bias_so = grouped_power(bias[2], "bias")
    bias_out = grouped_power(bias[3], "bias")
    bias_ncg = grouped_power(bias[4], "bias")

    # node admittances
    wire = {name: need(params, name, "operating_point") for name in ("c_wire_in", "c_wire_so", "c_wire_fb")}
    y_gate = (y_gate_core - y_cf - 1j * omega * units_count * unit.cgg - y_miller
              + (y_r_gate - y_r) + 1j * omega * wire["c_wire_in"])
    y_feedback = y_cf + y_r + y_so_gate
    y_so = (y_so_core - y_so_gate + (y_fb_core - y_cf_reverse) + y_stage + (y_r_fb - y_r)
            + 1j * omega * (wire["c_wire_so"] + wire["c_wire_fb"]))

    noise_so = {
        "load": load_noise["load"],
        "load_cascode": load_noise["load_cascode"],
        "bias": bias_so["bias"],
        "cascode_gate": bias_ncg["bias"] * ncg_to_so ** 2,
    }
    noise_out = {
        "follower": follower_noise["follower"],
        "source": follower_noise["source"],
        "output_load": follower_noise["output_load"],
        "bias_follower": bias_out["bias"],
    }
    stage = Stage(
        temperature=temperature,
        frequency=frequency,
        units=units_count,
        unit=unit,
        cascode_transfer=gm_core / (units_count * unit.gm),
        c_antenna=need(source, "c_antenna", "source"),
        c_cable=need(source, "c_cable", "source"),
        y_gate=y_gate,
        y_miller=y_miller,
        y_feedback=y_feedback,
        y_so=y_so,
        follower=follower_gain,
        noise_cascode=cascode_noise,
        noise_so=noise_so,
        noise_gate={"resistor": resistor_noise["resistor"]},
        noise_out=noise_out,
    )
    check = {
        "unit_fit_db": float(max(misfits)),
        "core_input_ratio": float(np.sqrt(np.mean(core_noise["input_core"]
                                                  / (units_count * unit.noise.density(frequency, unit.gm, temperature))))),
    }
    return stage, sweep, check
