# Noise and gain model tests

import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from puncap import blocks, model_bench
from puncap.model import (BOLTZMANN, Cascode, DrainNoise, ModelError, Resistor, Stage, Unit, UnitSweep, Wiring,
                          fit_drain_noise, fit_resistor, optimum_units, width_curve)

F_LO, F_HI = 150e3, 1.7e6
INPUT = ["input_thermal", "input_flicker"]
THERMAL = ["input_thermal"]
FLICKER = ["input_flicker"]


def decade_grid(start, stop, per_decade):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * per_decade)) + 1)


FREQUENCY = decade_grid(100e3, 10e6, 20)


@pytest.fixture
def figures(cases):
    return json.loads((cases / "model" / "stage.json").read_text())


# stage from the typed-in figures

def make_unit(figures, current=None, gamma=None):
    """A unit at a drain current, following the square law from the typed-in operating point."""
    nominal = figures["unit_current_a"]
    current = nominal if current is None else current
    gm = figures["unit_gm_s"] * math.sqrt(current / nominal)

    # gate-referred flicker stays fixed per unit, as in equation (3), so the drain's grows with gm^2
    flicker = figures["flicker_a2"] * (gm / figures["unit_gm_s"]) ** 2
    drain_noise = DrainNoise(gamma=figures["gamma"] if gamma is None else gamma, flicker=flicker,
                             exponent=figures["flicker_exponent"])
    cgd = figures["unit_cgd_f"]
    return Unit(current=current, gm=gm, cgg=figures["unit_cgs_f"] + cgd, noise=drain_noise,
                gds=figures["unit_gds_s"] * current / nominal, cgd=cgd, cdd=cgd + figures["unit_cdb_f"], cdg=cgd)


def make_cascode(figures):
    gm, gmb, gds = figures["cascode_gm_s"], figures["cascode_gmb_s"], figures["cascode_gds_s"]
    cgs, cgd = figures["cascode_cgs_f"], figures["cascode_cgd_f"]
    noise = np.full(len(FREQUENCY), 4 * BOLTZMANN * figures["temperature_k"] * figures["cascode_gamma"] * gm)
    return Cascode(gm=gm, gms=gm + gmb + gds, gds=gds, c_source=cgs + figures["cascode_csb_f"],
                   c_drain=cgd + figures["cascode_cdb_f"], c_gate=cgs + cgd, c_gate_source=cgs, c_gate_drain=cgd,
                   c_source_gate=cgs, c_drain_gate=cgd, noise=noise)


def make_wiring(figures):
    return Wiring(gate=figures["wire_gate_f"], gate_drain=figures["wire_gate_drain_f"],
                  gate_feedback=figures["wire_gate_feedback_f"], gate_wire=figures["wire_gate_estimate_f"],
                  drain=figures["wire_drain_f"], drain_so=figures["wire_drain_so_f"], so=figures["wire_so_f"])


def gate_line(figures):
    return figures["gate_line_s"] + 2j * np.pi * FREQUENCY * figures["gate_line_f"]


def make_stage(figures, unit=None, gate_line_noise=None):
    """The stage with Miller, finite cascodes, a lumped resistor and one source of each kind."""
    temperature = figures["temperature_k"]
    omega = 2 * np.pi * FREQUENCY
    load_noise = np.full(len(FREQUENCY), 4 * BOLTZMANN * temperature * figures["load_gamma"] * figures["load_gm_s"])
    stage = Stage(
        temperature=temperature,
        frequency=FREQUENCY,
        units=figures["units"],
        unit=make_unit(figures) if unit is None else unit,
        cascode=make_cascode(figures),
        resistor=Resistor(figures["resistor_ohm"], 0.0),
        wiring=make_wiring(figures),
        c_antenna=figures["c_antenna_f"],
        c_cable=figures["c_cable_f"],
        c_feedback=figures["c_feedback_f"],
        y_so=figures["so_load_s"] + 1j * omega * figures["so_load_f"],
        follower=np.full(len(FREQUENCY), figures["follower_gain"], dtype=complex),
        noise_so={"load": load_noise},
        noise_out={"follower": np.full(len(FREQUENCY), figures["follower_noise_v"] ** 2)},
    )
    if gate_line_noise is not None:
        stage = replace(stage, y_ncg=gate_line(figures), noise_ncg={"cascode_gate": gate_line_noise})
    return stage


def ideal_stage(figures, unit=None):
    """The stage of equation (17) alone: no Cgd, no wiring, no drain conductance and a very strong cascode."""
    unit = make_unit(figures) if unit is None else unit
    unit = replace(unit, cgg=figures["unit_cgs_f"] + figures["unit_cgd_f"], cgd=0.0, cdg=0.0, cdd=0.0, gds=0.0)
    stage = make_stage(figures, unit)
    return replace(stage, wiring=Wiring(), cascode=Cascode(gm=1e3, gms=1e3, gds=0.0, c_source=0.0, c_drain=0.0),
                   resistor=Resistor(1e18, 0.0))


def make_sweep(figures, reverse=False):
    nominal = figures["unit_current_a"]
    units = [make_unit(figures, current) for current in np.geomspace(nominal / 8, nominal * 8, 25)]
    return UnitSweep(units[::-1] if reverse else units)


# the same stage as a network of nodes, solved directly

def network(figures, at, gate_line_held=True):
    """Node admittance matrix of the gate (0), dn (1), so (2) and, with the line, ncg (3) at one frequency."""
    omega = 2 * np.pi * at
    jw = 1j * omega
    n = figures["units"]
    size = 3 if gate_line_held else 4
    matrix = np.zeros((size, size), dtype=complex)

    def branch(a, b, admittance):
        for node, other in ((a, b), (b, a)):
            if node is not None:
                matrix[node, node] += admittance
                if other is not None:
                    matrix[node, other] -= admittance

    def source(out_of, into_node, control, transconductance):
        if out_of is not None:
            matrix[out_of, control] += transconductance
        if into_node is not None:
            matrix[into_node, control] -= transconductance

    gate, drain, so, line = 0, 1, 2, (None if gate_line_held else 3)
    branch(gate, None, jw * (figures["c_antenna_f"] + figures["c_cable_f"] + figures["wire_gate_f"]
                             + figures["wire_gate_estimate_f"] + n * figures["unit_cgs_f"]))
    branch(gate, drain, jw * (n * figures["unit_cgd_f"] + figures["wire_gate_drain_f"]))
    branch(gate, so, jw * (figures["c_feedback_f"] + figures["wire_gate_feedback_f"]) + 1 / figures["resistor_ohm"])

    # input units
    source(drain, None, gate, n * figures["unit_gm_s"])
    branch(drain, None, n * figures["unit_gds_s"] + jw * (n * figures["unit_cdb_f"] + figures["wire_drain_f"]))
    branch(drain, so, jw * figures["wire_drain_so_f"])

    # cascodes: gm from the gate line, gmb and gds, and their capacitances
    gm, gmb, gds = figures["cascode_gm_s"], figures["cascode_gmb_s"], figures["cascode_gds_s"]
    if line is not None:
        source(so, drain, line, gm)
    source(so, drain, drain, -(gm + gmb))
    branch(so, drain, gds)
    branch(line, drain, jw * figures["cascode_cgs_f"])
    branch(line, so, jw * figures["cascode_cgd_f"])
    branch(drain, None, jw * figures["cascode_csb_f"])
    branch(so, None, jw * figures["cascode_cdb_f"])
    if line is not None:
        branch(line, None, figures["gate_line_s"] + jw * figures["gate_line_f"])

    branch(so, None, figures["so_load_s"] + jw * (figures["so_load_f"] + figures["wire_so_f"]))
    return matrix


def emf_per_injection(figures, at, injection, gate_line_held=True):
    """The EMF that gives the same so voltage as an injected current vector, and v(so) per EMF."""
    matrix = network(figures, at, gate_line_held)
    drive = np.zeros(len(matrix), dtype=complex)
    drive[0] = 2j * np.pi * at * figures["c_antenna_f"]
    signal = np.linalg.solve(matrix, drive)[2]
    response = np.linalg.solve(matrix, np.asarray(injection, dtype=complex))[2]
    return response / signal, signal


def network_terms(figures, stage, gate_line_noise=None):
    """Each term of make_stage's stage at the EMF, from the network."""
    held = gate_line_noise is None
    size = 3 if held else 4
    temperature = figures["temperature_k"]
    terms = {name: np.zeros(len(FREQUENCY)) for name in ("input", "cascode", "load", "resistor", "follower")}
    if not held:
        terms["cascode_gate"] = np.zeros(len(FREQUENCY))
    for index, at in enumerate(FREQUENCY):
        def referred(pairs):
            injection = np.zeros(size, dtype=complex)
            for node, value in pairs:
                injection[node] += value
            return emf_per_injection(figures, at, injection, held)

        unit_power = stage.units * stage.unit.noise.density(at, stage.unit.gm, temperature)
        terms["input"][index] = abs(referred([(1, -1)])[0]) ** 2 * unit_power
        terms["cascode"][index] = abs(referred([(2, -1), (1, 1)])[0]) ** 2 * stage.cascode.noise[index]
        terms["load"][index] = abs(referred([(2, 1)])[0]) ** 2 * stage.noise_so["load"][index]
        terms["resistor"][index] = (abs(referred([(0, 1), (2, -1)])[0]) ** 2
                                    * 4 * BOLTZMANN * temperature / figures["resistor_ohm"])
        _, signal = referred([(2, 1)])
        terms["follower"][index] = figures["follower_noise_v"] ** 2 / abs(signal * figures["follower_gain"]) ** 2
        if not held:
            line = figures["gate_line_s"] + 2j * np.pi * at * figures["gate_line_f"]
            terms["cascode_gate"][index] = abs(referred([(3, line)])[0]) ** 2 * gate_line_noise[index]
    return terms


# the model against the network

def test_three_node_network(figures):
    stage = make_stage(figures)
    terms = stage.terms()
    expected = network_terms(figures, stage)
    assert terms["input_thermal"] + terms["input_flicker"] == pytest.approx(expected["input"], rel=1e-9)
    for name in ("cascode", "load", "resistor", "follower"):
        assert terms[name] == pytest.approx(expected[name], rel=1e-9), name

    # signal from the EMF to so
    signal = np.array([emf_per_injection(figures, at, [0, 0, 1])[1] for at in FREQUENCY])
    assert stage.stage_gain() == pytest.approx(signal, rel=1e-9)


def test_cascode_gate_on_its_line(figures):
    line_noise = np.full(len(FREQUENCY), (20e-9) ** 2)
    stage = make_stage(figures, gate_line_noise=line_noise)
    terms = stage.terms()
    expected = network_terms(figures, stage, line_noise)
    assert terms["input_thermal"] + terms["input_flicker"] == pytest.approx(expected["input"], rel=1e-9)
    for name in ("cascode", "cascode_gate", "load", "resistor", "follower"):
        assert terms[name] == pytest.approx(expected[name], rel=1e-9), name
    signal = np.array([emf_per_injection(figures, at, [0, 0, 1, 0], gate_line_held=False)[1] for at in FREQUENCY])
    assert stage.stage_gain() == pytest.approx(signal, rel=1e-9)

    # the moving gate costs the cascodes some of their output resistance
    held = replace(stage, y_ncg=None)
    assert stage.y_out().real[0] > 1.2 * held.y_out().real[0]


def test_drain_node_swings_with_the_gate(figures):
    stage = make_stage(figures)

    # -N gm / (N gds + gmb + gm + gds) at the lowest frequency, where the capacitors do not count
    n = figures["units"]
    expected = -n * figures["unit_gm_s"] / (n * figures["unit_gds_s"] + figures["cascode_gm_s"]
                                           + figures["cascode_gmb_s"] + figures["cascode_gds_s"])
    assert stage.drain_gain()[0].real == pytest.approx(expected, rel=1e-3)
    assert stage.drain_gain()[0].real < -0.9


def test_miller_leaves_equation_17(figures):
    """With dn swinging as much as the gate, the input's noise is still (Ca + Cp + Cf + Cin + Cw) / Ca v_ia."""
    stage = make_stage(figures)
    c_total = (figures["c_antenna_f"] + figures["c_cable_f"] + figures["c_feedback_f"]
               + figures["units"] * (figures["unit_cgs_f"] + figures["unit_cgd_f"])
               + figures["wire_gate_f"] + figures["wire_gate_drain_f"] + figures["wire_gate_feedback_f"]
               + figures["wire_gate_estimate_f"])
    assert stage.noise_gain_17 == pytest.approx(c_total / figures["c_antenna_f"], rel=1e-12)
    ratio = stage.density(INPUT) ** 2 / stage.equation_17()
    assert ratio == pytest.approx(np.ones(len(FREQUENCY)), abs=2e-3)

    # the Miller part is large here, so counting it would be far off
    miller = -(stage.c_miller * stage.drain_gain()[0]).real
    assert miller > 4e-12


# equation (17) worked by hand

def test_thermal_density_by_hand(figures):
    stage = ideal_stage(figures)

    # (15 + 60 + 7.5 + 64 x 0.8) / 15 times sqrt(4 k 300 K x 1.7 / (64 x 1.5 mS))
    expected = (15 + 60 + 7.5 + 64 * 0.8) / 15 * math.sqrt(4 * BOLTZMANN * 300 * 1.7 / (64 * 1.5e-3))
    assert stage.density_at(1e6, THERMAL) == pytest.approx(expected, rel=1e-6)
    assert stage.band_noise(F_LO, F_HI, THERMAL) == pytest.approx(expected * math.sqrt(F_HI - F_LO), rel=1e-6)


@pytest.mark.parametrize("scale", [1.2, 0.8])
def test_cgg_moves_the_noise_as_equation_17_says(figures, scale):
    stage = make_stage(figures)
    scaled = stage.with_unit(cgg=stage.unit.cgg * scale)

    # (Ca + Cp + Cf + Cw + s N Cgg) / (Ca + Cp + Cf + Cw + N Cgg), typed out from the figures
    rest = (15 + 60 + 7.5 + 2.0 + 0.6 + 0.002 + 0.5) * 1e-12
    c_in = 64 * 0.8e-12
    expected_db = 20 * math.log10((rest + scale * c_in) / (rest + c_in))
    moved_db = 20 * math.log10(scaled.band_noise(F_LO, F_HI, INPUT) / stage.band_noise(F_LO, F_HI, INPUT))
    assert moved_db == pytest.approx(expected_db, abs=1e-4)
    assert abs(expected_db) > 0.5


def test_gamma_doubled_adds_3_db_to_the_thermal_part(figures):
    single = make_stage(figures).band_noise(F_LO, F_HI, THERMAL)
    doubled = make_stage(figures, make_unit(figures, gamma=2 * figures["gamma"])).band_noise(F_LO, F_HI, THERMAL)
    assert 20 * math.log10(doubled / single) == pytest.approx(10 * math.log10(2), abs=1e-9)

    # and the flicker part stays where it was
    assert make_stage(figures, make_unit(figures, gamma=2 * figures["gamma"])).band_noise(F_LO, F_HI, FLICKER) \
        == pytest.approx(make_stage(figures).band_noise(F_LO, F_HI, FLICKER), rel=1e-12)


# capacitances that cannot be

def test_negative_wiring_fails(figures):
    stage = make_stage(figures)
    with pytest.raises(ModelError, match="Cw is -"):
        replace(stage, wiring=replace(stage.wiring, gate=-4e-12))
    with pytest.raises(ModelError, match="gate_drain"):
        replace(stage, wiring=replace(stage.wiring, gate_drain=-0.1e-12))


def test_negative_cf_fails(figures):
    with pytest.raises(ModelError, match="Cf"):
        replace(make_stage(figures), c_feedback=-7.5e-12)


# the optima of section 4.2

@pytest.mark.parametrize("reverse", [False, True])
def test_thermal_optimum_is_a_third_of_the_rest(figures, reverse):
    stage, sweep = make_stage(figures), make_sweep(figures, reverse)
    units, _ = optimum_units(stage, sweep, F_LO, F_HI, names=THERMAL)
    c_in = units * figures["unit_cgs_f"] + units * figures["unit_cgd_f"]
    rest = (15 + 60 + 7.5 + 2.0 + 0.6 + 0.002 + 0.5) * 1e-12
    assert c_in == pytest.approx(rest / 3, rel=1e-4)
    assert stage.thermal_optimum == pytest.approx(rest / 3, rel=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_flicker_optimum_is_the_rest(figures, reverse):
    stage, sweep = make_stage(figures), make_sweep(figures, reverse)
    units, _ = optimum_units(stage, sweep, F_LO, F_HI, names=FLICKER)
    c_in = units * (figures["unit_cgs_f"] + figures["unit_cgd_f"])
    rest = (15 + 60 + 7.5 + 2.0 + 0.6 + 0.002 + 0.5) * 1e-12
    assert c_in == pytest.approx(rest, rel=1e-4)


def test_width_curve_in_either_order(figures):
    stage, sweep = make_stage(figures), make_sweep(figures)
    counts = np.array([24, 40, 64, 96, 128])
    forward = width_curve(stage, sweep, counts)
    backward = width_curve(stage, sweep, counts[::-1])
    assert forward == pytest.approx(backward[::-1], rel=1e-12)
    assert forward[2] == pytest.approx(stage.band_noise(), rel=1e-9)


def test_optimum_outside_the_sweep_fails(figures):
    stage = make_stage(figures)
    nominal = figures["unit_current_a"]
    narrow = UnitSweep([make_unit(figures, current) for current in (nominal * 0.9, nominal, nominal * 1.1)])
    with pytest.raises(ModelError, match="end of the unit sweep"):
        optimum_units(stage, narrow, F_LO, F_HI, names=THERMAL)


def test_unit_at_the_sweep_ends(figures):
    sweep = make_sweep(figures)
    low, high = sweep.current_range

    # a count taken from an end's current divides back to within a rounding error of it
    assert sweep.at(low * (1 - 1e-12)).gm == pytest.approx(sweep.units[0].gm, rel=1e-12)
    assert sweep.at(high * (1 + 1e-12)).gm == pytest.approx(sweep.units[-1].gm, rel=1e-12)
    with pytest.raises(ModelError, match="outside the unit sweep"):
        sweep.at(low * (1 - 1e-6))


def test_unit_outside_the_sweep_fails(figures):
    with pytest.raises(ModelError, match="outside the unit sweep"):
        make_sweep(figures).at(figures["unit_current_a"] * 20)


# closed-loop gain

def test_gain_tends_to_the_capacitor_ratio(figures):
    stage = make_stage(figures)
    assert stage.ideal_gain_db() == pytest.approx(20 * math.log10(15 / 7.5), abs=1e-9)

    # the loop gain takes a little and the follower 0.18 dB
    loss = stage.ideal_gain_db() - stage.gain_db()
    follower_db = -20 * math.log10(figures["follower_gain"])
    assert follower_db < loss < follower_db + 0.1

    # a stronger stage comes closer
    strong = stage.with_unit(gm=10 * stage.unit.gm)
    assert stage.gain_db() < strong.gain_db() < stage.ideal_gain_db() - follower_db


# feedback resistor

def ladder(r, c, sections, omega):
    """Short-circuit admittances of a resistor cut into pi sections, from their chain matrices."""
    r_piece, c_piece = r / sections, c / sections
    shunt = 1j * omega * c_piece / 2
    piece = np.array([[1 + r_piece * shunt, r_piece], [shunt * (2 + r_piece * shunt), 1 + r_piece * shunt]])
    chain = np.linalg.matrix_power(piece, sections)
    _, b, _, d = chain.ravel()
    return d / b, -1 / b


def test_resistor_line_against_a_fine_ladder():
    resistor = Resistor(5e6, 0.2e-12)
    for at in (1e3, 150e3, 1e6, 1.7e6):
        omega = 2 * np.pi * at
        y11, y12 = resistor.line(omega)
        ladder_y11, ladder_y12 = ladder(5e6, 0.2e-12, 4000, omega)
        assert y11 == pytest.approx(ladder_y11, rel=1e-5)
        assert y12 == pytest.approx(ladder_y12, rel=1e-5)


def test_resistor_noise_is_4kt_over_r_when_lumped():
    resistor = Resistor(5e6, 0.2e-12)
    into_gate, into_fb, cross = resistor.noise(2 * np.pi * 10.0, 300.0)
    assert into_gate == pytest.approx(4 * BOLTZMANN * 300 / 5e6, rel=1e-9)
    assert into_fb == pytest.approx(into_gate, rel=1e-12)
    assert cross == pytest.approx(-into_gate, rel=1e-9)

    # at 1 MHz, w R C = 6.3: the gate end sees more than 4kT/R and the far end less of it
    into_gate, _, cross = resistor.noise(2 * np.pi * 1e6, 300.0)
    assert into_gate > 1.5 * 4 * BOLTZMANN * 300 / 5e6
    assert abs(cross) < 0.5 * 4 * BOLTZMANN * 300 / 5e6


def test_resistor_fit_recovers_the_line_and_the_switch():
    truth = Resistor(5.36e6, 0.185e-12, 1.8e-15, 2.5e-15)
    low_frequency = 1e3
    omega_low = 2 * np.pi * low_frequency
    y11, y12 = truth.line(omega_low)
    low = np.array([[y11 + 1j * omega_low * truth.c_gate_end, y12],
                    [y12, y11 + 1j * omega_low * truth.c_fb_end]])
    _, transfer = truth.line(2 * np.pi * FREQUENCY)
    fitted, misfit = fit_resistor(low_frequency, low, FREQUENCY, transfer)
    assert fitted.r == pytest.approx(truth.r, rel=1e-5)
    assert fitted.c_line == pytest.approx(truth.c_line, rel=1e-4)
    assert fitted.c_gate_end == pytest.approx(truth.c_gate_end, rel=2e-2)
    assert fitted.c_fb_end == pytest.approx(truth.c_fb_end, rel=2e-2)
    assert misfit < 1e-4


def test_resistor_fit_of_a_shorted_line_keeps_the_switch_positive():
    """Eight of ten units shorted, as in the planted fault: their capacitance all sits at one node."""
    r_unit, c_unit = 0.536e6, 18.5e-15

    def chain(omega):
        shunt = 1j * omega * c_unit / 2
        unit = np.array([[1 + r_unit * shunt, r_unit], [shunt * (2 + r_unit * shunt), 1 + r_unit * shunt]])
        shorted = np.array([[1, 0], [8j * omega * c_unit, 1]])
        return unit @ shorted @ unit

    def admittances(omega):
        _, b, _, d = chain(omega).ravel()
        return d / b, -1 / b

    low_frequency = 1e3
    y11, y12 = admittances(2 * np.pi * low_frequency)
    low = np.array([[y11, y12], [y12, y11]])
    transfer = np.array([admittances(2 * np.pi * at)[1] for at in FREQUENCY])
    fitted, misfit = fit_resistor(low_frequency, low, FREQUENCY, transfer)
    assert fitted.r == pytest.approx(2 * r_unit, rel=1e-5)
    assert fitted.c_gate_end >= 0 and fitted.c_fb_end >= 0
    assert fitted.c_line <= 10 * c_unit * (1 + 1e-6)
    assert misfit > 0.3


# drain noise fit

def test_fit_recovers_gamma_and_flicker():
    frequency = decade_grid(10e3, 100e6, 10)
    truth = DrainNoise(gamma=1.72, flicker=2.5e-12, exponent=0.84)
    gm, temperature = 1.48e-3, 300.15
    density = np.sqrt(truth.density(frequency, gm, temperature))
    fitted, misfit = fit_drain_noise(frequency, density, gm, temperature)
    assert fitted.gamma == pytest.approx(1.72, rel=1e-6)
    assert fitted.flicker == pytest.approx(2.5e-12, rel=1e-5)
    assert fitted.exponent == pytest.approx(0.84, rel=1e-6)
    assert misfit < 1e-6


def test_fit_refuses_a_bad_spectrum():
    frequency = decade_grid(10e3, 100e6, 10)
    density = np.full_like(frequency, 1e-11)
    density[3] = np.nan
    with pytest.raises(ModelError, match="finite, positive"):
        fit_drain_noise(frequency, density, 1e-3, 300.0)
    with pytest.raises(ModelError, match="gm"):
        fit_drain_noise(frequency, np.full_like(frequency, 1e-11), 0.0, 300.0)


# the core's netlist

def test_core_capacitors_by_what_they_join(cases):
    mim, wiring = model_bench.core_capacitors(cases / "model" / "core_wiring.spice")
    assert len(mim) == 2
    assert wiring["cx_gate"] == pytest.approx(2.054e-12 + 0.5e-15)
    assert wiring["cx_gate_drain"] == pytest.approx(0.62e-12)
    assert wiring["cx_gate_feedback"] == pytest.approx(1.7e-15)
    assert wiring["cx_drain"] == pytest.approx(1.17e-12 + 0.45e-12)
    assert wiring["cx_drain_so"] == pytest.approx(0.24e-12)
    assert wiring["cx_so"] == pytest.approx(0.19e-12 + 0.26e-12 + 0.063e-12)


def test_core_capacitor_on_an_unknown_net_fails(cases, tmp_path):
    text = (cases / "model" / "core_wiring.spice").read_text().replace("Cw10 so vss", "Cw10 so r1")
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    with pytest.raises(model_bench.BenchError, match="Cw10 joins so and r1"):
        model_bench.core_capacitors(netlist)


def test_negative_drawn_wiring_fails(cases, tmp_path, figures):
    text = (cases / "model" / "core_wiring.spice").read_text().replace("Cw7 gate vss 2.054p", "Cw7 gate vss -6.79p")
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    _, wiring = model_bench.core_capacitors(netlist)
    params = {**wiring, "c_wire_in": 0.5e-12, "c_wire_so": 0.3e-12, "c_wire_fb": 0.2e-12}
    with pytest.raises(ModelError, match="Cw is -"):
        replace(make_stage(figures), wiring=blocks.read_wiring(params))


# block runs that are missing or garbled

@pytest.fixture
def run_folder(cases, tmp_path):
    for name in ("operating_point.spice", "source.spice"):
        shutil.copyfile(cases / "model" / name, tmp_path / name)
    return tmp_path


def test_missing_block_run_fails(run_folder):
    with pytest.raises(blocks.BlockRunError, match="block run 'unit'.*missing") as error:
        blocks.read_stage(run_folder)
    assert error.value.block == "unit"


def test_garbled_block_run_fails(cases, run_folder):
    shutil.copyfile(cases / "model" / "unit_garbled.raw.txt", run_folder / "unit.raw")
    with pytest.raises(blocks.BlockRunError, match="block run 'unit'.*truncated") as error:
        blocks.read_stage(run_folder)
    assert error.value.block == "unit"


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError, match="operating_point.spice is missing"):
        blocks.read_stage(tmp_path)


def test_bad_parameter_fails(cases, run_folder):
    (run_folder / "operating_point.spice").write_text(".param v_gate=0.6x\n")
    with pytest.raises(blocks.BlockRunError, match="not a SPICE number"):
        blocks.read_stage(run_folder)


def test_spice_numbers():
    assert blocks.spice_number("15p") == pytest.approx(15e-12)
    assert blocks.spice_number("1.2meg") == pytest.approx(1.2e6)
    assert blocks.spice_number("-3e-3") == pytest.approx(-3e-3)
    assert blocks.spice_number("10k") == pytest.approx(1e4)


def test_bench_needs_signoff(cases):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "puncap.model_bench"], capture_output=True, text=True,
                            env=environment, cwd=cases.parent.parent)
    assert result.returncode == 2
    assert "run this bench through signoff" in result.stderr
    assert result.stdout == ""


def test_what_if_needs_an_earlier_run(cases):
    result = subprocess.run([sys.executable, "-m", "puncap.model_bench", "--cgg-scale", "1.2"], capture_output=True,
                            text=True, cwd=cases.parent.parent)
    assert result.returncode == 2
    assert "need --again" in result.stderr


# a source drawing from the gate node and from so at once

@pytest.mark.parametrize("into_gate, into_so", [(1e-28, 0.0), (0.0, 4e-24), (1e-28, 4e-24), (4e-24, 1e-28)])
def test_source_at_both_ends_adds_as_one_current(figures, into_gate, into_so):
    stage = make_stage(figures)
    gate_power = np.full(len(FREQUENCY), into_gate)
    so_power = np.full(len(FREQUENCY), into_so)
    shifted = replace(stage, noise_gate_so={"level_shift": (gate_power, so_power)})
    z_gate, _, z_so = stage.referral()
    expected = np.abs(z_gate * np.sqrt(into_gate) + z_so * np.sqrt(into_so)) ** 2
    assert shifted.terms()["level_shift"] == pytest.approx(expected, rel=1e-9)
    others = {name: value for name, value in shifted.terms().items() if name != "level_shift"}
    assert set(others) == set(stage.terms())


# the drawn core's own runs against the model's sums

def consistent_check():
    return {"core_gate_pf": 65.02, "model_core_gate_pf": 65.02, "core_drain_gain": -0.9533,
            "model_drain_gain": -0.9533, "core_gm_ms": 93.27, "model_gm_ms": 93.27, "core_gout_us": 10.255,
            "model_gout_us": 10.255, "core_noise_ratio": 1.0, "resistor_noise_ratio": 0.9999}


def test_consistent_pairs_pass():
    assert model_bench.inconsistencies(consistent_check()) == []


@pytest.mark.parametrize("pair", model_bench.CONSISTENCY_PAIRS)
@pytest.mark.parametrize("factor, caught", [(1.004, False), (0.996, False), (1.006, True), (0.994, True),
                                            (2.0, True), (0.5, True)])
def test_pair_apart_by_more_than_half_a_percent_fails(pair, factor, caught):
    check = consistent_check()
    check[pair[1]] *= factor
    found = model_bench.inconsistencies(check)
    assert bool(found) == caught
    if caught:
        assert pair[0] in found[0] and pair[1] in found[0]


@pytest.mark.parametrize("pair", model_bench.CONSISTENCY_PAIRS)
def test_core_figure_moved_alone_fails(pair):
    check = consistent_check()
    check[pair[0]] *= 1.2
    assert len(model_bench.inconsistencies(check)) == 1


@pytest.mark.parametrize("name", model_bench.NOISE_RATIOS)
@pytest.mark.parametrize("ratio, caught", [(1.009, False), (0.991, False), (1.011, True), (0.989, True),
                                           (2.0, True), (0.5, True)])
def test_noise_ratio_outside_its_range_fails(name, ratio, caught):
    check = consistent_check()
    check[name] = ratio
    assert bool(model_bench.inconsistencies(check)) == caught


def test_pair_that_cannot_be_compared_fails():
    check = consistent_check()
    check["core_gm_ms"] = float("nan")
    assert "cannot be compared" in model_bench.inconsistencies(check)[0]


# a unit deck that gains 0.2 Cgg on its gate

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    """One model bench run at tt on the schematics, through signoff."""
    root = pathlib.Path(__file__).resolve().parent.parent
    out = tmp_path_factory.mktemp("model_run")
    print("model run: signoff sim model at tt on the schematics")
    result = subprocess.run(["signoff", "sim", "signoff/puncap.toml", "model", "--corner", "tt", "--schematic",
                             "-j", "1", "--out", str(out)], capture_output=True, text=True, cwd=root, timeout=600)
    folder = out / "spec" / "model" / "tt"
    assert result.returncode == 0 and (folder / "unit.raw").exists(), result.stdout + result.stderr
    return folder


def rerun_unit(source, target, extra=None):
    """Copy a model run and run its unit deck again, with an extra element on the unit's gate."""
    shutil.copytree(source, target)
    root = pathlib.Path(__file__).resolve().parent.parent
    shutil.copyfile(root / ".spiceinit", target / ".spiceinit")
    deck = (target / "unit.sp").read_text()
    instance = "xunit drain gate 0 0 input_unit\n"
    assert instance in deck
    if extra is not None:
        deck = deck.replace(instance, instance + extra + "\n")
    (target / "unit.sp").write_text(deck)
    for stale in target.glob("unit*.raw"):
        stale.unlink()
    subprocess.run(["ngspice", "-b", "unit.sp"], cwd=target, capture_output=True, check=True, timeout=600)
    return target


def test_unit_deck_with_more_gate_capacitance_moves_the_noise_by_equation_17(model_run, tmp_path):
    base = rerun_unit(model_run, tmp_path / "base")
    stage, _, _, _ = model_bench.evaluate(base)
    extra = 0.2 * stage.unit.cgg
    changed = rerun_unit(model_run, tmp_path / "changed", f"cextra gate 0 {extra:.6g}")

    # the drawn core did not change, so the bench must refuse the model
    with pytest.raises(model_bench.BenchError, match="model_core_gate_pf .* differs from core_gate_pf"):
        model_bench.evaluate(changed)
    grown, _, _, _ = model_bench.evaluate(changed, judge=False)
    assert grown.unit.cgg == pytest.approx(1.2 * stage.unit.cgg, rel=1e-3)

    # equation (17): noise referred to the stage's input scales with (Ca + Cp + Cf + Cin + Cw) / Ca
    rest = stage.c_source
    ratio = (rest + stage.units * (stage.unit.cgg + extra)) / (rest + stage.units * stage.unit.cgg)
    expected_input_db = 20 * np.log10(ratio)
    moved_input_db = 20 * np.log10(grown.band_noise(F_LO, F_HI, names=INPUT) / stage.band_noise(F_LO, F_HI, names=INPUT))
    assert moved_input_db == pytest.approx(expected_input_db, abs=0.005)

    # the whole band: the resistor's current into the gate and the output's own terms do not scale
    unscaled = ["resistor", "follower", "source", "output_load", "bias_follower"]
    power = {name: stage.band_noise(F_LO, F_HI, names=[name]) ** 2 for name in stage.terms()}
    assert set(unscaled) <= set(power)
    expected = sum(value * (1 if name in unscaled else ratio ** 2) for name, value in power.items())
    expected_db = 10 * np.log10(expected / sum(power.values()))
    moved_db = 20 * np.log10(grown.band_noise(F_LO, F_HI) / stage.band_noise(F_LO, F_HI))
    print(f"band noise moved {moved_db:+.4f} dB, equation (17) gives {expected_db:+.4f} dB")
    assert 0.3 < expected_db < 1.0
    assert moved_db == pytest.approx(expected_db, abs=0.02)
