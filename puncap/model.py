# Noise and gain model of the capacitively matched stage

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.interpolate import PchipInterpolator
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
    """One input unit at one drain current, from its own runs with the drain held.

    gm and gds in S. cgg is the gate's capacitance with the drain held (Cgs + Cgd + Cgb) and cgd
    the gate's charge per volt on the drain, cdd the drain's capacitance with the gate held and cdg
    the drain's charge per volt on the gate, in F. The last two differ from Cgd in saturation,
    because the kit's charge model is not reciprocal there.
    """

    current: float
    gm: float
    cgg: float
    noise: DrainNoise
    gds: float = 0.0
    cgd: float = 0.0
    cdd: float = 0.0
    cdg: float = 0.0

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

        # Interpolate with monotone cubics, because straight segments put a kink in the width curve at
        # every gate step, and the optimum then sticks to a step.
        def along(values, logarithmic=False):
            values = np.asarray(values, dtype=float)
            if logarithmic and np.all(values > 0):
                return float(np.exp(PchipInterpolator(log_current, np.log(values))(where)))
            return float(PchipInterpolator(log_current, values)(where))

        def figure(name, logarithmic=False):
            return along([getattr(unit, name) for unit in self.units], logarithmic)

        def noise_figure(name, logarithmic=False):
            return along([getattr(unit.noise, name) for unit in self.units], logarithmic)

        drain_noise = DrainNoise(gamma=noise_figure("gamma"), flicker=noise_figure("flicker", logarithmic=True),
                                 exponent=noise_figure("exponent"))
        return Unit(current=current, gm=figure("gm", logarithmic=True), cgg=figure("cgg"), noise=drain_noise,
                    gds=figure("gds", logarithmic=True), cgd=figure("cgd"), cdd=figure("cdd"), cdg=figure("cdg"))


@dataclass(frozen=True)
class Cascode:
    """The input's cascodes together, from one cascode's own runs times their count.

    gm is the transconductance from the gate, gms the current out of the drain per volt on the
    source (gm + gmb + gds), and gds the output conductance, in S. c_source, c_drain and c_gate are
    each terminal's capacitance with the others held. c_gate_source and c_gate_drain are the gate's
    charge per volt on the source and on the drain, c_source_gate and c_drain_gate the source's and
    the drain's per volt on the gate, in F. noise is the channel's drain current noise with every
    terminal held, in A^2/Hz over the stage's frequency grid.
    """

    gm: float
    gms: float
    gds: float
    c_source: float
    c_drain: float
    c_gate: float = 0.0
    c_gate_source: float = 0.0
    c_gate_drain: float = 0.0
    c_source_gate: float = 0.0
    c_drain_gate: float = 0.0
    noise: np.ndarray = None

    def gate_admittances(self, omega):
        """Currents into the source and the drain per volt on the gate, and into the gate per volt on each."""
        jw = 1j * np.asarray(omega, dtype=float)
        return (-self.gm - jw * self.c_source_gate, self.gm - jw * self.c_drain_gate,
                -jw * self.c_gate_source, -jw * self.c_gate_drain)

    def two_port(self, omega, y_gate_line=None, c_source_drain=0.0):
        """y_ss, y_sd, y_ds, y_dd between the source (on dn) and the drain (on so).

        With the gate held they are gms + j w Cs, -gds, -gms and gds + j w Cd. With the gate on its
        line's admittance Y_g instead, each becomes y_ij - y_ig y_gj / (j w Cg + Y_g), because the
        gate then moves with the source and the drain. A capacitance between the two nets adds as usual.
        """
        jw = 1j * np.asarray(omega, dtype=float)
        coupling = jw * c_source_drain
        y_ss = self.gms + jw * self.c_source + coupling
        y_sd = -self.gds - coupling + 0 * jw
        y_ds = -self.gms - coupling + 0 * jw
        y_dd = self.gds + jw * self.c_drain + coupling
        if y_gate_line is not None:
            y_sg, y_dg, y_gs, y_gd = self.gate_admittances(omega)
            gate_node = jw * self.c_gate + y_gate_line
            y_ss = y_ss - y_sg * y_gs / gate_node
            y_sd = y_sd - y_sg * y_gd / gate_node
            y_ds = y_ds - y_dg * y_gs / gate_node
            y_dd = y_dd - y_dg * y_gd / gate_node
        return y_ss, y_sd, y_ds, y_dd


@dataclass(frozen=True)
class Resistor:
    """The feedback resistor as a uniform RC line, from the resistor block alone.

    r in Ohm, c_line its capacitance to the substrate, and c_gate_end and c_fb_end what the bypass
    switch adds at each end, in F.
    """

    r: float
    c_line: float
    c_gate_end: float = 0.0
    c_fb_end: float = 0.0

    def line(self, omega):
        """The line's short-circuit admittances y11 (= y22) and y12 in S.

        With theta^2 = j w R C: y11 = theta coth(theta) / R and y12 = -theta / (R sinh(theta)).
        Both tend to +-1/R as w R C falls, which is the lumped resistor.
        """
        theta = np.sqrt(1j * np.asarray(omega, dtype=float) * self.r * self.c_line)
        small = np.abs(theta) < 1e-4
        safe = np.where(small, 1.0, theta)
        y11 = np.where(small, 1 + theta ** 2 / 3, safe / np.tanh(safe)) / self.r
        y12 = np.where(small, -(1 - theta ** 2 / 6), -safe / np.sinh(safe)) / self.r
        return y11, y12

    def noise(self, omega, temperature):
        """Short-circuit noise currents into the gate end and the fb end: S11, S22 and their cross term S12.

        A passive line at one temperature gives 4 k T Re(Y), which is 4kT/R with the distributed-RC correction.
        """
        y11, y12 = self.line(omega)
        scale = 4 * BOLTZMANN * temperature
        return scale * y11.real, scale * y11.real, scale * y12.real


def fit_resistor(low_frequency, low, frequency, transfer, top=2e6):
    """The feedback resistor from its block's two-port: R and C at a low frequency, then the line's share.

    low is the 2 x 2 short-circuit admittance at low_frequency, where the line is still lumped: R is
    1 / Re(-y12) and the capacitance to the substrate Im(y11 + y12 + y21 + y22) / w. The line's own
    capacitance then comes from the transfer y12 up to top, which the lumped ends do not touch, and
    what is left at each end is the bypass switch. Returns the resistor and the transfer's worst
    misfit in dB.
    """
    low = np.asarray(low, dtype=complex)
    omega_low = 2 * np.pi * low_frequency
    r = 2 / float(np.real(-low[0, 1] - low[1, 0]))
    if not np.isfinite(r) or r <= 0:
        raise ModelError(f"the resistor block's transfer gives R = {r:g} Ohm")
    total = float(np.imag(low.sum())) / omega_low
    gate_end = float(np.imag(low[0, 0] + low[0, 1])) / omega_low
    fb_end = float(np.imag(low[1, 1] + low[1, 0])) / omega_low
    if min(gate_end, fb_end) <= 0:
        raise ModelError(f"the resistor block shows {gate_end * 1e15:.3g} and {fb_end * 1e15:.3g} fF "
                         f"from its ends to the substrate")

    frequency = np.asarray(frequency, dtype=float)
    inside = frequency <= top
    if np.count_nonzero(inside) < 4:
        raise ModelError("the resistor's transfer needs four or more points up to the band's top")
    omega = 2 * np.pi * frequency[inside]
    measured = np.asarray(transfer, dtype=complex)[inside]

    def misfit(log_capacitance):
        _, y12 = Resistor(r, float(np.exp(log_capacitance[0]))).line(omega)
        difference = np.log(y12 / measured)
        return np.concatenate([difference.real, difference.imag])

    # The switch cannot take a negative capacitance, so the line may hold at most twice the smaller end.
    # A line that is not uniform (a shorted unit, say) then shows as a larger misfit instead.
    ceiling = np.log(2 * min(gate_end, fb_end))
    start = min(np.log(total), ceiling - 1e-9)
    result = least_squares(misfit, [start], bounds=([-np.inf], [ceiling]), method="trf", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ModelError(f"the resistor's line fit did not converge: {result.message}")
    c_line = float(np.exp(result.x[0]))
    resistor = Resistor(r, c_line, gate_end - c_line / 2, fb_end - c_line / 2)
    magnitude = misfit(result.x)[:len(omega)]
    return resistor, float(np.max(np.abs(magnitude))) * 20 / np.log(10)


@dataclass(frozen=True)
class Wiring:
    """Wiring capacitances of the core's nodes, in F.

    gate, gate_drain and gate_feedback are the drawn core's capacitors from the gate net to
    ground (vss and ncg), to the drain node dn and to fb. gate_wire is the estimated wire from the
    core to the resistor. drain is dn to ground, drain_so dn to so, and so holds so and fb to
    ground, drawn and estimated.
    """

    gate: float = 0.0
    gate_drain: float = 0.0
    gate_feedback: float = 0.0
    gate_wire: float = 0.0
    drain: float = 0.0
    drain_so: float = 0.0
    so: float = 0.0

    @property
    def c_w(self):
        """Cw, the wiring on the gate node."""
        return self.gate + self.gate_drain + self.gate_feedback + self.gate_wire


@dataclass
class Stage:
    """The closed-loop stage at one corner, from stated quantities on one frequency grid.

    Three nodes carry the signal: the gate node (in), the units' drain node (dn) and so, which fb
    joins. Ca, Cp and Cf in F. y_so is so's load without the core and the feedback network (the
    load, the follower's input and the bias lines, free to move), follower is the follower's gain
    into the rated load. The noise dicts hold power densities: currents into so in A^2/Hz,
    voltages on the cascode gate ncg and at the output in V^2/Hz, and pairs of fully correlated currents
    drawn from the gate node and from so in A^2/Hz.
    """

    temperature: float
    frequency: np.ndarray
    units: int
    unit: Unit
    cascode: Cascode
    resistor: Resistor
    wiring: Wiring
    c_antenna: float
    c_cable: float
    c_feedback: float
    y_so: np.ndarray
    follower: np.ndarray
    y_ncg: np.ndarray = None
    noise_so: dict = field(default_factory=dict)
    noise_ncg: dict = field(default_factory=dict)
    noise_out: dict = field(default_factory=dict)
    noise_gate_so: dict = field(default_factory=dict)

    def __post_init__(self):
        stated = {"Ca": self.c_antenna, "Cp": self.c_cable, "Cf": self.c_feedback, "Cgg": self.unit.cgg,
                  "Cw": self.wiring.c_w, "the resistor's line capacitance": self.resistor.c_line}
        for name, value in stated.items():
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"{name} is {value * 1e12:.4g} pF; a capacitance cannot be negative")
        for name in ("gate", "gate_drain", "gate_feedback", "gate_wire", "drain", "drain_so", "so"):
            value = getattr(self.wiring, name)
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"wiring capacitance {name} is {value * 1e12:.4g} pF; it cannot be negative")
        if not (self.c_antenna > 0 and self.c_feedback > 0 and self.resistor.r > 0):
            raise ModelError("Ca, Cf and R must be positive")
        if not (self.units > 0 and self.unit.gm > 0):
            raise ModelError("the stage needs one or more units of positive gm")

    @property
    def omega(self):
        return 2 * np.pi * self.frequency

    # capacitances of equation (17)

    @property
    def c_in(self):
        """Cin = N Cgg, the units' gate capacitance at the operating point."""
        return self.units * self.unit.cgg

    @property
    def c_w(self):
        return self.wiring.c_w

    @property
    def c_resistor(self):
        """The resistor's and the bypass switch's capacitance on the gate node: half the line and the switch."""
        return self.resistor.c_line / 2 + self.resistor.c_gate_end

    @property
    def c_source(self):
        """Ca + Cp + Cf + Cw with the resistor's part, everything on the gate node but Cin."""
        return self.c_antenna + self.c_cable + self.c_feedback + self.c_w + self.c_resistor

    @property
    def noise_gain_17(self):
        """(Ca + Cp + Cf + Cin + Cw) / Ca of equation (17), the resistor's part counted with Cw."""
        return (self.c_source + self.c_in) / self.c_antenna

    @property
    def thermal_optimum(self):
        """Cin of least thermal noise, a third of the rest of the node (equation (18))."""
        return self.c_source / 3

    @property
    def flicker_optimum(self):
        """Cin of least flicker noise, the rest of the node (equation (20))."""
        return self.c_source

    def amplifier_noise(self):
        """v_ia^2 of equation (17): the array's voltage noise, (4 k T gamma gm + K / f^af) / (N gm^2), in V^2/Hz."""
        return self.unit.gate_noise(self.frequency, self.temperature) / self.units

    # node admittances, in S

    @property
    def c_miller(self):
        """C_gd: the units' Cgd and the gate-dn wiring, which the drain node's swing multiplies."""
        return self.units * self.unit.cgd + self.wiring.gate_drain

    def y_forward(self):
        """Current that the gate's voltage draws out of dn: N (gm - j w Cdg) and the gate-dn wiring."""
        return (self.units * (self.unit.gm - 1j * self.omega * self.unit.cdg)
                - 1j * self.omega * self.wiring.gate_drain)

    def y_gate(self):
        """Y_G: everything on the gate node with dn and so held (the feedback network included)."""
        y11, _ = self.resistor.line(self.omega)
        capacitance = (self.c_antenna + self.c_cable + self.c_in + self.c_w + self.c_feedback
                       + self.resistor.c_gate_end)
        return 1j * self.omega * capacitance + y11

    def y_feedback(self):
        """Y_f from the gate to so: Cf, the gate-fb wiring and the resistor line's transfer."""
        _, y12 = self.resistor.line(self.omega)
        return 1j * self.omega * (self.c_feedback + self.wiring.gate_feedback) - y12

    def cascode_two_port(self):
        """The cascodes between dn and so, their gate on the cascode bias line, with the drawn dn-so coupling."""
        return self.cascode.two_port(self.omega, self.y_ncg, self.wiring.drain_so)

    def y_drain(self):
        """Y_D: everything on dn with the gate and so held (the units' gds, the cascodes' source, Cgd, wiring)."""
        units = self.units * (self.unit.gds + 1j * self.omega * self.unit.cdd)
        y_ss, _, _, _ = self.cascode_two_port()
        wiring = 1j * self.omega * (self.wiring.gate_drain + self.wiring.drain)
        return units + y_ss + wiring

    def drain_gain(self):
        """A_d = v(dn) / v(gate) with so held: -y_forward / Y_D, about -N gm / gms."""
        return -self.y_forward() / self.y_drain()

    def cascode_transfer(self):
        """alpha = -y_ds / Y_D: the share of a current into dn that the cascodes pass on to so."""
        _, _, y_ds, _ = self.cascode_two_port()
        return -y_ds / self.y_drain()

    def so_to_drain(self):
        """B = v(dn) / v(so) with the gate held, -y_sd / Y_D."""
        _, y_sd, _, _ = self.cascode_two_port()
        return -y_sd / self.y_drain()

    def gm(self):
        """G, the stage's transconductance from the gate to so through the finite cascodes."""
        return self.cascode_transfer() * self.y_forward()

    def y_out(self):
        """The cascoded output admittance at so with the gate held, y_dd + y_ds B."""
        _, _, y_ds, y_dd = self.cascode_two_port()
        return y_dd + y_ds * self.so_to_drain()

    def y_gate_miller(self):
        """Y_M: the gate node as the signal sees it, with dn moving (the Miller part)."""
        return self.y_gate() - 1j * self.omega * self.c_miller * self.drain_gain()

    def y_so_total(self):
        """Y_S: everything on so with the gate held."""
        y11, y12 = self.resistor.line(self.omega)
        shunt = (y11 + y12) + 1j * self.omega * (self.resistor.c_fb_end + self.wiring.so)
        return self.y_so + shunt + self.y_feedback() + self.y_out()

    def y_feedback_total(self):
        """Y_f with the path from so through dn and C_gd back to the gate."""
        return self.y_feedback() + 1j * self.omega * self.c_miller * self.so_to_drain()

    # signal

    def loop_gain(self):
        """T = Y_f' (G - Y_f) / (Y_M Y_S)."""
        return (self.y_feedback_total() * (self.gm() - self.y_feedback())
                / (self.y_gate_miller() * self.y_so_total()))

    def stage_gain(self):
        """v(so) / EMF = -(j w Ca / Y_f') T / (1 + T), which tends to -Ca / Cf."""
        loop = self.loop_gain()
        return -(1j * self.omega * self.c_antenna / self.y_feedback_total()) * loop / (1 + loop)

    def gain(self):
        """Closed-loop gain from the EMF to the output, with the follower's loss."""
        return self.stage_gain() * self.follower

    def gain_db(self, at=1e6):
        return float(np.interp(at, self.frequency, 20 * np.log10(np.abs(self.gain()))))

    def ideal_gain_db(self):
        return float(20 * np.log10(self.c_antenna / self.c_feedback))

    # noise referred to the EMF

    def referral(self):
        """EMF per ampere injected into the gate node, into dn and into so, in V/A.

        Solving the three node equations for the EMF that gives the same output as a current:
        z_g = 1 / (j w Ca), z_s = -Y_M / ((G - Y_f) j w Ca), and
        z_d = (j w C_gd / Y_D) z_g + alpha z_s. A unit's drain noise enters dn, so its EMF is
        i_n Y_G / (j w Ca G) to first order: the Miller part of Y_M cancels against the current
        that dn itself drives into the gate, which leaves equation (17).
        """
        jw_ca = 1j * self.omega * self.c_antenna
        z_gate = 1 / jw_ca
        z_so = -self.y_gate_miller() / ((self.gm() - self.y_feedback()) * jw_ca)
        z_drain = 1j * self.omega * self.c_miller / self.y_drain() * z_gate + self.cascode_transfer() * z_so
        return z_gate, z_drain, z_so

    def terms(self):
        """Each source's noise at the EMF in V^2/Hz, keyed by name."""
        z_gate, z_drain, z_so = self.referral()
        omega = self.omega

        # input array: N drain noise currents leaving dn
        drain_power = self.units * self.unit.noise.density(self.frequency, self.unit.gm, self.temperature)
        white = self.units * self.unit.noise.white(self.unit.gm, self.temperature)
        input_gain = np.abs(z_drain) ** 2
        result = {
            "input_thermal": input_gain * white,
            "input_flicker": input_gain * (drain_power - white),
        }

        # cascodes: channel noise from so into dn, and the noise on their gate line
        # The line's open-circuit noise is divided by the cascodes' own gate capacitance.
        cascode = self.cascode
        if cascode.noise is not None:
            result["cascode"] = np.abs(z_drain - z_so) ** 2 * cascode.noise
        y_source_gate, y_drain_gate, _, _ = cascode.gate_admittances(omega)
        loading = 1.0
        if self.y_ncg is not None:
            loading = self.y_ncg / (self.y_ncg + 1j * omega * cascode.c_gate)
        ncg_gain = np.abs((z_so * y_drain_gate + z_drain * y_source_gate) * loading) ** 2
        for name, voltage in self.noise_ncg.items():
            result[name] = ncg_gain * voltage

        # feedback resistor: correlated currents into both ends
        into_gate, into_fb, cross = self.resistor.noise(omega, self.temperature)
        result["resistor"] = (np.abs(z_gate) ** 2 * into_gate + np.abs(z_so) ** 2 * into_fb
                              + 2 * np.real(z_gate * np.conj(z_so)) * cross)

        # one source drawing from the gate node and from so at once, both currents in A^2/Hz
        for name, (gate_power, so_power) in self.noise_gate_so.items():
            result[name] = (np.abs(z_gate) ** 2 * gate_power + np.abs(z_so) ** 2 * so_power
                            + 2 * np.real(z_gate * np.conj(z_so)) * np.sqrt(gate_power * so_power))

        # load and the bias lines into so, then the follower and its source at the output
        for name, current in self.noise_so.items():
            result[name] = np.abs(z_so) ** 2 * current
        signal = np.abs(self.gain()) ** 2
        for name, voltage in self.noise_out.items():
            result[name] = voltage / signal
        return result

    def equation_17(self):
        """The input array's noise at the EMF by equation (17) alone, in V^2/Hz."""
        return self.noise_gain_17 ** 2 * self.amplifier_noise()

    def density(self, names=None):
        """Noise density at the EMF in V/rtHz, of all terms or of those named."""
        terms = self.terms()
        names = terms if names is None else names
        return np.sqrt(sum(terms[name] for name in names))

    def density_at(self, at=1e6, names=None):
        return noise.density_at(self.frequency, self.density(names), at)

    def band_noise(self, f_lo=150e3, f_hi=1.7e6, names=None):
        return noise.band_noise(self.frequency, self.density(names), f_lo, f_hi)

    # the drawn core alone, for bookkeeping

    def core(self):
        """What the drawn core's own deck should read with its gate, so, fb and ncg held.

        Returns the gate's admittance (the units with their Miller part, the drawn wiring and Cf), the
        current into so per gate volt, dn per gate volt, so's admittance, and the units' noise current
        into so in A^2/Hz.
        """
        held = replace(self, y_ncg=None)
        wiring = self.wiring
        drawn = wiring.gate + wiring.gate_drain + wiring.gate_feedback
        miller = -held.c_miller * held.drain_gain()
        y_gate = 1j * self.omega * (self.c_in + drawn + self.c_feedback + miller)
        units_noise = self.units * self.unit.noise.density(self.frequency, self.unit.gm, self.temperature)
        return {
            "y_gate": y_gate,
            "gm": held.gm(),
            "drain_gain": held.drain_gain(),
            "y_out": held.y_out(),
            "units_noise": np.abs(held.cascode_transfer()) ** 2 * units_noise,
        }

    # input width

    def with_units(self, units, sweep):
        """The same stage with its current spread over another number of units."""
        unit = sweep.at(self.units * self.unit.current / units)
        return replace(self, units=units, unit=unit)

    def with_unit(self, **changes):
        """The same stage with some of the unit's figures changed (cgg=..., gm=...)."""
        return replace(self, unit=replace(self.unit, **changes))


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
