# Noise and gain model tests

import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from puncap import blocks
from puncap.model import (BOLTZMANN, DrainNoise, ModelError, Stage, Unit, UnitSweep, fit_drain_noise,
                          optimum_units)

F_LO, F_HI = 150e3, 1.7e6
THERMAL = ["input_thermal"]
FLICKER = ["input_flicker"]


def decade_grid(start, stop, per_decade):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * per_decade)) + 1)


@pytest.fixture
def figures(cases):
    return json.loads((cases / "model" / "stage.json").read_text())


def make_unit(figures, current=None, gamma=None, law="square"):
    """A unit at a drain current, following the square law from the typed-in operating point."""
    nominal = figures["unit_current_a"]
    current = nominal if current is None else current
    gm = figures["unit_gm_s"] * math.sqrt(current / nominal)

    # gate-referred flicker stays fixed per unit, as in equation (3), so the drain's grows with gm^2
    flicker = figures["flicker_a2"] * (gm / figures["unit_gm_s"]) ** 2
    drain_noise = DrainNoise(gamma=figures["gamma"] if gamma is None else gamma, flicker=flicker,
                             exponent=figures["flicker_exponent"])
    return Unit(current=current, gm=gm, cgg=figures["unit_cgg_f"], noise=drain_noise)


def make_stage(figures, unit=None):
    """The stage of equation (17) alone: no on-chip parasitic, no resistor, no other noise."""
    frequency = decade_grid(100e3, 10e6, 20)
    omega = 2 * np.pi * frequency
    return Stage(
        temperature=figures["temperature_k"],
        frequency=frequency,
        units=figures["units"],
        unit=make_unit(figures) if unit is None else unit,
        cascode_transfer=np.ones_like(frequency),
        c_antenna=figures["c_antenna_f"],
        c_cable=figures["c_cable_f"],
        y_gate=np.zeros_like(frequency, dtype=complex),
        y_miller=np.zeros_like(frequency, dtype=complex),
        y_feedback=1j * omega * figures["c_feedback_f"],
        y_so=1e-5 + 1j * omega * 10e-12,
        follower=np.ones_like(frequency, dtype=complex),
    )


def make_sweep(figures):
    nominal = figures["unit_current_a"]
    return UnitSweep([make_unit(figures, current) for current in np.geomspace(nominal / 8, nominal * 8, 25)])


# equation (17) worked by hand

def test_thermal_density_by_hand(figures):
    stage = make_stage(figures)

    # (15 + 60 + 7.5 + 64 x 0.8) / 15 times sqrt(4 k 300 K x 1.7 / (64 x 1.5 mS))
    expected = (15 + 60 + 7.5 + 64 * 0.8) / 15 * math.sqrt(4 * BOLTZMANN * 300 * 1.7 / (64 * 1.5e-3))
    assert stage.density_at(1e6, THERMAL) == pytest.approx(expected, rel=1e-9)
    assert stage.band_noise(F_LO, F_HI, THERMAL) == pytest.approx(expected * math.sqrt(F_HI - F_LO), rel=1e-9)


def test_noise_gain_is_the_capacitor_ratio(figures):
    stage = make_stage(figures)
    assert stage.noise_gain() == pytest.approx(np.full(len(stage.frequency), 133.7 / 15), rel=1e-12)
    assert stage.c_source == pytest.approx(82.5e-12, rel=1e-6)


def test_gamma_doubled_adds_3_db_to_the_thermal_part(figures):
    single = make_stage(figures).band_noise(F_LO, F_HI, THERMAL)
    doubled = make_stage(figures, make_unit(figures, gamma=2 * figures["gamma"])).band_noise(F_LO, F_HI, THERMAL)
    assert 20 * math.log10(doubled / single) == pytest.approx(10 * math.log10(2), abs=1e-9)

    # and the flicker part stays where it was
    assert make_stage(figures, make_unit(figures, gamma=2 * figures["gamma"])).band_noise(F_LO, F_HI, FLICKER) \
        == pytest.approx(make_stage(figures).band_noise(F_LO, F_HI, FLICKER), rel=1e-12)


# the optima of section 4.2

def test_thermal_optimum_is_a_third_of_the_source(figures):
    stage, sweep = make_stage(figures), make_sweep(figures)
    units, _ = optimum_units(stage, sweep, F_LO, F_HI, names=THERMAL)
    c_in = units * figures["unit_cgg_f"]
    assert c_in == pytest.approx((15e-12 + 60e-12 + 7.5e-12) / 3, rel=1e-4)


def test_flicker_optimum_is_the_source(figures):
    stage, sweep = make_stage(figures), make_sweep(figures)
    units, _ = optimum_units(stage, sweep, F_LO, F_HI, names=FLICKER)
    c_in = units * figures["unit_cgg_f"]
    assert c_in == pytest.approx(15e-12 + 60e-12 + 7.5e-12, rel=1e-4)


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

def test_gain_is_the_capacitor_ratio_with_a_large_loop_gain(figures):
    stage = make_stage(figures)
    assert stage.ideal_gain_db() == pytest.approx(20 * math.log10(15 / 7.5), abs=1e-9)

    # T = gm beta / Y with beta = 7.5 / 133.7 and Y = 10 uS + j w (10 pF + 7.5 pF in series with 126.2 pF)
    omega = 2 * math.pi * 1e6
    beta = 7.5 / 133.7
    admittance = 10e-6 + 1j * omega * (10e-12 + 7.5e-12 * 126.2e-12 / 133.7e-12)
    loop = 64 * 1.5e-3 * beta / admittance
    expected = 20 * math.log10(15 / 7.5) + 20 * math.log10(abs(loop / (1 + loop)))
    assert stage.gain_db() == pytest.approx(expected, abs=1e-9)
    assert stage.gain_db() < stage.ideal_gain_db()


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
