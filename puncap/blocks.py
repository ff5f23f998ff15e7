# Block figures from the model bench's runs

import pathlib
import re

import numpy as np

from puncap import contrib
from puncap.model import (Cascode, ModelError, Stage, Unit, UnitSweep, Wiring, fit_drain_noise,
                          fit_resistor)
from puncap.rawfile import RawFileError, read_plots

OP_PLOT = "Operating Point"
AC_PLOT = "AC Analysis"
NOISE_PLOT = "Noise Spectral Density Curves"
SPOT = 1e6

# the plots that each block run writes, in order
RUNS = {
    "cascode": [AC_PLOT, AC_PLOT, AC_PLOT, NOISE_PLOT],
    "capacitor": [AC_PLOT, AC_PLOT],
    "feedback": [AC_PLOT, AC_PLOT, AC_PLOT, AC_PLOT, NOISE_PLOT, NOISE_PLOT],
    "load": [AC_PLOT, NOISE_PLOT],
    "follower": [AC_PLOT, NOISE_PLOT],
    "bias": [OP_PLOT, AC_PLOT, AC_PLOT, NOISE_PLOT, NOISE_PLOT, NOISE_PLOT],
    "input": [AC_PLOT, AC_PLOT, NOISE_PLOT],
}
UNIT_RUN = [OP_PLOT, AC_PLOT, AC_PLOT, NOISE_PLOT]

# (term, device path prefix) for the devices of each block's noise run
DEVICE_GROUPS = {
    "input": [("input_core", "xinput.xmin"), ("input_core", "xinput.xin")],
    "load": [("load", "xload.xld"), ("load_cascode", "xload.xlc")],
    "feedback": [("level_shift", "xfeedback.xrb"), ("level_shift", "xfeedback.xrf"), ("resistor", "xfeedback.xr"),
                 ("resistor", "xfeedback.xshift"), ("resistor", "xfeedback.xbypass"), ("level_shift", "xfeedback.")],
    "follower": [("follower", "xfollower.xfol"), ("source", "xfollower.xsrc"), ("output_load", "rl")],
    "bias": [("bias", "xbias."), ("bias", "xcascode."), ("bias", "xsettle.")],
}

# wiring parameters that the bench writes from the core's netlist and puncap_core's estimates
WIRING = {
    "gate": ["cx_gate"],
    "gate_drain": ["cx_gate_drain"],
    "gate_feedback": ["cx_gate_feedback"],
    "gate_wire": ["c_wire_in"],
    "drain": ["cx_drain"],
    "drain_so": ["cx_drain_so"],
    "so": ["cx_so", "c_wire_so", "c_wire_fb"],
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


def into(plot, block, source):
    """Current from the circuit into the device side of a bench source, which ngspice gives with the other sign."""
    return -vector(plot, block, f"i({source})")


def spot(plot, block, values, at=SPOT):
    """Real part at the sweep's first point and capacitance Im / w at a spot frequency."""
    frequency = frequency_of(plot, block)
    values = np.asarray(values, dtype=complex)
    capacitance = float(np.interp(at, frequency, values.imag / (2 * np.pi * frequency)))
    return float(values.real[0]), capacitance


def read_unit_sweep(folder, temperature):
    """The unit's figures at each gate step: current, gm, gds, Cgg, Cgd and Cdd, and the drain noise fit."""
    plots = block_plots(folder, "unit", UNIT_RUN)
    units, gates, misfits = [], [], []
    for index in range(0, len(plots), len(UNIT_RUN)):
        operating_point, gate_run, drain_run, spectrum = plots[index:index + len(UNIT_RUN)]
        current = -float(vector(operating_point, "unit", "i(vdrain)")[0])
        gate = float(vector(operating_point, "unit", "v(gate)")[0])

        # gate driven: gm from the drain's current, Cgg from the gate's
        gm, cdg = spot(gate_run, "unit", into(gate_run, "unit", "vdrain"))
        gm, cdg = abs(gm), -cdg
        _, cgg = spot(gate_run, "unit", into(gate_run, "unit", "vgate"))

        # drain driven: gds and the drain's capacitance, and Cgd from the current that reaches the gate
        frequency_of(drain_run, "unit", frequency_of(gate_run, "unit"))
        gds, cdd = spot(drain_run, "unit", into(drain_run, "unit", "vdrain"))
        _, cgd = spot(drain_run, "unit", -into(drain_run, "unit", "vgate"))

        drain_noise, misfit = fit_drain_noise(frequency_of(spectrum, "unit"),
                                              vector(spectrum, "unit", "onoise_spectrum"), gm, temperature)
        units.append(Unit(current=current, gm=gm, cgg=cgg, noise=drain_noise, gds=gds, cgd=cgd, cdd=cdd, cdg=cdg))
        gates.append(gate)
        misfits.append(misfit)
    return units, gates, misfits


def read_cascode(folder, count, grid):
    """The cascodes together: one cascode's admittances with each terminal driven in turn, and its noise."""
    plots = block_plots(folder, "cascode", RUNS["cascode"])
    source_run, drain_run, gate_run, spectrum = plots
    for plot in plots:
        frequency_of(plot, "cascode", grid)

    gms = -spot(source_run, "cascode", into(source_run, "cascode", "vdrain"))[0]
    _, c_source = spot(source_run, "cascode", into(source_run, "cascode", "vsource"))
    _, c_gate_source = spot(source_run, "cascode", into(source_run, "cascode", "vgate"))
    gds, c_drain = spot(drain_run, "cascode", into(drain_run, "cascode", "vdrain"))
    _, c_gate_drain = spot(drain_run, "cascode", into(drain_run, "cascode", "vgate"))
    gm, c_drain_gate = spot(gate_run, "cascode", into(gate_run, "cascode", "vdrain"))
    _, c_source_gate = spot(gate_run, "cascode", into(gate_run, "cascode", "vsource"))
    _, c_gate = spot(gate_run, "cascode", into(gate_run, "cascode", "vgate"))
    noise = vector(spectrum, "cascode", "onoise_spectrum") ** 2
    # the cross terms come out as -j w C, so their capacitances change sign
    return Cascode(gm=count * gm, gms=count * gms, gds=count * gds, c_source=count * c_source,
                   c_drain=count * c_drain, c_gate=count * c_gate, c_gate_source=-count * c_gate_source,
                   c_gate_drain=-count * c_gate_drain, c_source_gate=-count * c_source_gate,
                   c_drain_gate=-count * c_drain_gate, noise=count * noise)


def read_capacitor(folder, grid):
    """Cf between the plates, and what each plate has to the substrate."""
    top_run, bottom_run = block_plots(folder, "capacitor", RUNS["capacitor"])
    frequency_of(top_run, "capacitor", grid)
    frequency_of(bottom_run, "capacitor", grid)
    _, c_feedback = spot(top_run, "capacitor", -into(top_run, "capacitor", "vfb"))
    _, c_top = spot(top_run, "capacitor", into(top_run, "capacitor", "vgate"))
    _, c_bottom = spot(bottom_run, "capacitor", into(bottom_run, "capacitor", "vfb"))
    if not c_feedback > 0:
        raise BlockRunError("capacitor", f"gives Cf = {c_feedback * 1e12:.4g} pF")
    return c_feedback, c_top - c_feedback, c_bottom - c_feedback


def read_resistor(folder, grid):
    """The resistor line and its switch, the fit's misfit, the line's own noise current into the gate, and the level
    shift's noise currents into the gate and into so.

    The shift resistor is in series with the line, so its noise belongs to the line's 4kT/R. The shift's sink and
    its bias reach both ends from one node, so their two currents are taken as fully correlated.
    """
    gate_run, fb_run, gate_low, fb_low, spectrum, spectrum_so = block_plots(folder, "feedback", RUNS["feedback"])
    for plot in (gate_run, fb_run, spectrum):
        frequency_of(plot, "feedback", grid)
    low_frequency = float(frequency_of(gate_low, "feedback")[0])
    low = np.array([[into(gate_low, "feedback", "vgate")[0], into(fb_low, "feedback", "vgate")[0]],
                    [into(gate_low, "feedback", "vfb")[0], into(fb_low, "feedback", "vfb")[0]]])
    transfer = into(fb_run, "feedback", "vgate")
    resistor, misfit = fit_resistor(low_frequency, low, grid, transfer)
    into_gate, into_so = grouped_power(spectrum, "feedback"), grouped_power(spectrum_so, "feedback")
    if "resistor" not in into_gate:
        raise BlockRunError("feedback", "its noise run holds no contribution of the feedback resistor")
    shift = (into_gate.get("level_shift", 0.0 * grid), into_so.get("level_shift", 0.0 * grid))
    return resistor, misfit, into_gate["resistor"], shift


def read_wiring(params, c_top=0.0, c_bottom=0.0):
    """The wiring capacitances, with what the feedback capacitor's plates have to the substrate."""
    values = {}
    for name, keys in WIRING.items():
        values[name] = sum(need(params, key, "operating_point") for key in keys)
    values["gate"] += c_top
    values["so"] += c_bottom
    return Wiring(**values)


def read_stage(folder):
    """The stage's model from the block runs in folder, with the unit sweep and the bookkeeping checks."""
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

    # the other devices of the core, each alone
    load = block_plots(folder, "load", RUNS["load"])
    grid = frequency_of(load[0], "load")
    cascode = read_cascode(folder, cascodes_count, grid)
    c_feedback, c_top, c_bottom = read_capacitor(folder, grid)
    resistor, resistor_misfit, resistor_noise, shift_noise = read_resistor(folder, grid)
    wiring = read_wiring(params, c_top, c_bottom)

    # load, follower and bias lines
    frequency_of(load[1], "load", grid)
    y_load = into(load[0], "load", "vso")
    load_noise = grouped_power(load[1], "load")

    follower = block_plots(folder, "follower", RUNS["follower"])
    for plot in follower:
        frequency_of(plot, "follower", grid)
    follower_held = vector(follower[0], "follower", "v(out)")
    follower_noise = grouped_power(follower[1], "follower")

    bias = block_plots(folder, "bias", RUNS["bias"])
    if float(vector(bias[0], "bias", "ibias_ua")[0]) < 1:
        raise BlockRunError("bias", "its operating point fell into the zero-current state")
    for plot in bias[1:]:
        frequency_of(plot, "bias", grid)
    # The follower's gain comes from here, because its source line moves with the output (0.009 dB of loss at tt).
    y_so = into(bias[1], "bias", "vso")
    follower_gain = vector(bias[1], "bias", "v(out)")
    y_ncg = 1 / vector(bias[2], "bias", "v(ncg)")
    bias_so = grouped_power(bias[3], "bias")
    bias_out = grouped_power(bias[4], "bias")
    bias_ncg = grouped_power(bias[5], "bias")

    stage = Stage(
        temperature=temperature,
        frequency=grid,
        units=units_count,
        unit=unit,
        cascode=cascode,
        resistor=resistor,
        wiring=wiring,
        c_antenna=need(source, "c_antenna", "source"),
        c_cable=need(source, "c_cable", "source"),
        c_feedback=c_feedback,
        y_so=y_so,
        follower=follower_gain,
        y_ncg=y_ncg,
        noise_so={"load": load_noise["load"], "load_cascode": load_noise["load_cascode"], "bias": bias_so["bias"]},
        noise_ncg={"cascode_gate": bias_ncg["bias"]},
        noise_gate_so={"level_shift": shift_noise},
        noise_out={"follower": follower_noise["follower"], "source": follower_noise["source"],
                   "output_load": follower_noise["output_load"], "bias_follower": bias_out["bias"]},
    )
    measured = {
        "unit_fit_db": float(max(misfits)),
        "resistor_fit_db": resistor_misfit,
        "resistor_noise": resistor_noise,
        "load_admittance": y_load,
        "follower_line_held": follower_held,
        "core": read_core(folder, grid),
    }
    return stage, sweep, measured


def read_core(folder, grid):
    """The drawn core's own runs with gate, so, fb and ncg held, which the model never uses but to check its sums."""
    gate_run, so_run, spectrum = block_plots(folder, "input", RUNS["input"])
    for plot in (gate_run, so_run, spectrum):
        frequency_of(plot, "input", grid)
    return {
        "y_gate": into(gate_run, "input", "vgate"),
        "gm": into(gate_run, "input", "vso"),
        "drain_gain": vector(gate_run, "input", "v(xinput.dn)"),
        "y_out": into(so_run, "input", "vso"),
        "units_noise": grouped_power(spectrum, "input")["input_core"],
    }
