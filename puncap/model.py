# Noise and gain model of the capacitively matched stage

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from puncap import noise

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """Block figures that cannot make a model."""


@dataclass(frozen=True)
class DrainNoise:
    """Drain current noise of one device: S_id(f) = 4 k T gamma gm + K / f^af, in A^2/Hz."""

    gamma: float
    flicker: float
    exponent: float

    def white(self, gm, temperature):
        return 4 * BOLTZMANN * temperature * self.gamma * gm

    def flicker_density(self, frequency):
        return self.flicker / np.asarray(frequency, dtype=float) ** self.exponent

    def density(self, frequency, gm, temperature):
        return self.white(gm, temperature) + self.flicker_density(frequency)


def fit_drain_noise(frequency, density, gm, temperature):
    """gamma, K and af of a drain-current noise spectrum in A/rtHz, with the worst misfit in dB."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 4 or np.any(~np.isfinite(power)) or np.any(power <= 0):
        raise ModelError("the drain noise spectrum needs four or more finite, positive points")
    if not gm > 0:
        raise ModelError(f"the unit's gm is {gm:g} S, so its noise cannot be referred to the gate")

    # start from the top point as white and the bottom point as flicker
    thermal = 4 * BOLTZMANN * temperature * gm
    gamma_start = power[-1] / thermal
    flicker_start = max(power[0] - power[-1], 1e-3 * power[0]) * frequency[0]

    def misfit(parameters):
        gamma, flicker, exponent = np.exp(parameters[0]), np.exp(parameters[1]), parameters[2]
        model = gamma * thermal + flicker / frequency ** exponent
        return 10 * np.log10(model / power)

    result = least_squares(misfit, [np.log(gamma_start), np.log(flicker_start), 1.0], method="lm")
    if not result.success:
        raise ModelError(f"the drain noise fit did not converge: {result.message}")
    gamma, flicker, exponent = np.exp(result.x[0]), np.exp(result.x[1]), float(result.x[2])
    return DrainNoise(gamma, flicker, exponent), float(np.max(np.abs(misfit(result.x))))


@dataclass(frozen=True)
class Unit:
    """One input unit at one drain current: gm in S, gate capacitance in F."""

    current: float
    gm: float
    cgg: float
    noise: DrainNoise

    def gate_noise(self, frequency, temperature):
        """Gate-referred voltage noise, (4 k T gamma gm + K / f^af) / gm^2, in V^2/Hz."""
        return self.noise.density(frequency, self.gm, temperature) / self.gm ** 2

    def gate_noise_thermal(self, temperature):
        return 4 * BOLTZMANN * temperature * self.noise.gamma / self.gm


@dataclass
class UnitSweep:
    """A unit's figures against its drain current, from .noise runs at several gate voltages."""

    units: list

    def __post_init__(self):
        self.units = sorted(self.units, key=lambda unit: unit.current)
        currents = [unit.current for unit in self.units]
        if len(currents) < 2 or currents[0] <= 0 or np.any(np.diff(currents) <= 0):
            raise ModelError("the unit sweep needs two or more points of rising, positive current")

    @property
    def current_range(self):
        return self.units[0].current, self.units[-1].current

    def at(self, current):
        """The unit at a drain current inside the sweep, interpolated on log current."""
        low, high = self.current_range

        # Accept a current a rounding error past an end, because a count taken from an end's current
        # (the width curve's and the optimum's grid) can divide back to just outside it.
        if not low * (1 - 1e-9) <= current <= high * (1 + 1e-9):
            raise ModelError(f"{current * 1e6:.3g} uA lies outside the unit sweep "
                             f"({low * 1e6:.3g} to {high * 1e6:.3g} uA)")
        current = min(max(current, low), high)
        log_current = np.log([unit.current for unit in self.units])
        where = np.log(current)

        def along(values, logarithmic=False):
            values = np.asarray(values, dtype=float)
            if logarithmic:
                return float(np.exp(np.interp(where, log_current, np.log(values))))
            return float(np.interp(where, log_current, values))

        drain_noise = DrainNoise(
            gamma=along([unit.noise.gamma for unit in self.units]),
            flicker=along([unit.noise.flicker for unit in self.units], logarithmic=True),
            exponent=along([unit.noise.exponent for unit in self.units]))
        return Unit(current=current,
                    gm=along([unit.gm for unit in self.units], logarithmic=True),
                    cgg=along([unit.cgg for unit in self.units]),
                    noise=drain_noise)


@dataclass
class Stage:
    """The closed-loop stage at one corner, from block runs on one frequency grid.

    Admittances are complex arrays over frequency in S. y_gate is the gate node's own on-chip
    admittance to ground without the units' gates, y_miller is what the units' drain node adds
    to the gate through Cgd as it moves, y_feedback runs from the gate to so (Cf and the
    resistor), and y_so is everything on so to ground but the feedback network. Noise sources
    are power densities: the cascodes' channel noise, currents into so and into the gate in
    A^2/Hz, and voltages at the output in V^2/Hz.
    """

    temperature: float
    frequency: np.ndarray
    units: int
    unit: Unit
    cascode_transfer: np.ndarray
    c_antenna: float
    c_cable: float
    y_gate: np.ndarray
    y_miller: np.ndarray
    y_feedback: np.ndarray
    y_so: np.ndarray
    follower: np.ndarray
    noise_cascode: np.ndarray = None
    noise_so: dict = field(default_factory=dict)
    noise_gate: dict = field(default_factory=dict)
    noise_out: dict = field(default_factory=dict)

    @property
    def omega(self):
        return 2 * np.pi * self.frequency

    @property
    def c_in(self):
        """Cin of equation (17), the units' gate capacitance."""
        return self.units * self.unit.cgg

    @property
    def gm(self):
        """Transconductance from the gate to so, through the cascodes."""
        return self.cascode_transfer * self.units * self.unit.gm

    def capacitance(self, admittance, at=1e6):
        return float(np.interp(at, self.frequency, admittance.imag / self.omega))

    @property
    def c_feedback(self):
        return self.capacitance(self.y_feedback)

    @property
    def c_parasitic(self):
        """The gate node's on-chip capacitance beyond Cin and Cf (wiring, resistor, bypass)."""
        return self.capacitance(self.y_gate)

    @property
    def c_source(self):
        """Ca + Cp + Cf, the capacitance that the units' gates are matched to."""
        return self.c_antenna + self.c_cable + self.c_parasitic + self.c_feedback

    # node admittances

    @property
    def y_gate_total(self):
        """Gate node to ground: antenna, cable, units, their Miller part and on-chip parasitics."""
        return 1j * self.omega * (self.c_antenna + self.c_cable + self.c_in) + self.y_gate + self.y_miller

    @property
    def feedback_factor(self):
        return self.y_feedback / (self.y_gate_total + self.y_feedback)

    @property
    def loop_gain(self):
        """T = gm beta / Y_so, with the feedback network's load on so."""
        y_network = self.y_feedback * self.y_gate_total / (self.y_feedback + self.y_gate_total)
        return self.gm * self.feedback_factor / (self.y_so + y_network)

    # signal gain

    def gain(self):
        """Closed-loop gain from the EMF to the output: -(Ca / Cf) T / (1 + T) times the follower's."""
        loop = self.loop_gain
        ideal = -1j * self.omega * self.c_antenna / self.y_feedback
        return ideal * loop / (1 + loop) * self.follower

    def gain_db(self, at=1e6):
        return float(np.interp(at, self.frequency, 20 * np.log10(np.abs(self.gain()))))

    def ideal_gain_db(self):
        return float(20 * np.log10(self.c_antenna / self.c_feedback))

    # noise referred to the EMF

    def noise_gain(self):
        """(Ca + Cp + Cf + Cin) / Ca of equation (17), from the node admittances.

        Cin holds the units' Cgs and Cgd but not the Miller part: a unit's drain noise moves
        the drain node itself, and the current that this drives into the gate through Cgd
        cancels the Miller part of the signal's gate current.
        """
        node = self.y_gate_total + self.y_feedback - self.y_miller
        return np.abs(node / (1j * self.omega * self.c_antenna))

    def so_gain(self):
        """EMF per ampere injected into so."""
        return np.abs((self.y_gate_total + self.y_feedback) / (1j * self.omega * self.c_antenna * self.gm))

    def cascode_gain(self):
        """EMF per ampere of the cascodes' channel noise, which leaves so and enters the drain node."""
        node = self.y_gate_total + self.y_feedback
        units_gm = self.units * self.unit.gm
        return np.abs((node / self.cascode_transfer - node + self.y_miller)
                      / (1j * self.omega * self.c_antenna * units_gm))

    def terms(self):
        """Each source's noise at the EMF in V^2/Hz, keyed by name."""
        gain_squared = self.noise_gain() ** 2
        thermal = self.unit.gate_noise_thermal(self.temperature) / self.units
        total_input = self.unit.gate_noise(self.frequency, self.temperature) / self.units
        result = {
            "input_thermal": gain_squared * thermal,
            "input_flicker": gain_squared * (total_input - thermal),
        }
        if self.noise_cascode is not None:
            result["cascode"] = self.cascode_gain() ** 2 * self.noise_cascode
        for name, current in self.noise_so.items():
            result[name] = self.so_gain() ** 2 * current
        for name, current in self.noise_gate.items():
            result[name] = current / (self.omega * self.c_antenna) ** 2
        signal = np.abs(self.gain()) ** 2
        for name, voltage in self.noise_out.items():
            result[name] = voltage / signal
        return result

    def density(self, names=None):
        """Noise density at the EMF in V/rtHz, of all terms or of those named."""
        terms = self.terms()
        names = terms if names is None else names
        return np.sqrt(sum(terms[name] for name in names))

    def density_at(self, at=1e6, names=None):
        return noise.density_at(self.frequency, self.density(names), at)

    def band_noise(self, f_lo=150e3, f_hi=1.7e6, names=None):
        return noise.band_noise(self.frequency, self.density(names), f_lo, f_hi)

    # input width

    def with_units(self, units, sweep):
        """The same stage with its current spread over another number of units."""
        unit = sweep.at(self.units * self.unit.current / units)

        # Cgd grows with the width and the drain node's swing with the units' gm
        scale = (units / self.units) * (units * unit.gm) / (self.units * self.unit.gm)
        return replace(self, units=units, unit=unit, y_miller=self.y_miller * scale)


def width_curve(stage, sweep, units, f_lo=150e3, f_hi=1.7e6, names=None):
    """Band noise at the EMF against the number of input units at the stage's current."""
    return np.array([stage.with_units(count, sweep).band_noise(f_lo, f_hi, names) for count in units])


def optimum_units(stage, sweep, f_lo=150e3, f_hi=1.7e6, names=None, points=60):
    """The unit count (not rounded) of least band noise within the sweep's current range, and that noise."""
    total = stage.units * stage.unit.current
    low, high = sweep.current_range
    units = np.geomspace(total / high, total / low, points)
    curve = width_curve(stage, sweep, units, f_lo, f_hi, names)
    best = int(np.argmin(curve))
    if best in (0, len(units) - 1):
        raise ModelError("the least band noise lies at an end of the unit sweep, so the optimum is not inside it")

    # refine between the grid neighbours
    def noise_at(log_units):
        return stage.with_units(float(np.exp(log_units)), sweep).band_noise(f_lo, f_hi, names)

    result = minimize_scalar(noise_at, bounds=(np.log(units[best - 1]), np.log(units[best + 1])),
                             method="bounded", options={"xatol": 1e-6})
    return float(np.exp(result.x)), float(result.fun)
