# Noise density and band noise tests

import numpy as np
import pytest

from puncap.noise import NoiseError, band_noise, density_at

BOLTZMANN = 1.380649e-23
ROOM = 300.15
F_LO, F_HI = 150e3, 1.7e6


def decade_grid(start, stop, per_decade):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * per_decade)) + 1)


# white noise

def test_white_band_noise():
    frequency = decade_grid(10e3, 10e6, 10)
    density = np.full_like(frequency, 4e-9)
    expected = 4e-9 * np.sqrt(F_HI - F_LO)

    # check the edges fall between points, then the level
    assert not np.isin([F_LO, F_HI], frequency).any()
    result = band_noise(frequency, density, F_LO, F_HI)
    assert result == pytest.approx(expected, rel=1e-9)


def test_white_density_at():
    frequency = decade_grid(10e3, 10e6, 10)
    density = np.full_like(frequency, 4e-9)
    assert density_at(frequency, density, 1e6) == pytest.approx(4e-9, rel=1e-12)
    assert density_at(frequency, density, 1.234e6) == pytest.approx(4e-9, rel=1e-12)


def test_band_in_wrong_order():
    frequency = decade_grid(10e3, 10e6, 10)
    density = np.full_like(frequency, 4e-9)
    with pytest.raises(NoiseError, match="must run from low to high"):
        band_noise(frequency, density, F_HI, F_LO)


# 1/f spectra on a coarse grid, where trapezoids would be far off

def test_flicker_band_noise():
    frequency = decade_grid(1e3, 100e6, 2)
    power_at_1hz = 1e-12
    density = np.sqrt(power_at_1hz / frequency)
    expected = np.sqrt(power_at_1hz * np.log(F_HI / F_LO))
    assert band_noise(frequency, density, F_LO, F_HI) == pytest.approx(expected, rel=1e-12)


def test_steep_band_noise():
    frequency = decade_grid(1e3, 100e6, 2)
    density = 1e-3 / frequency
    expected = 1e-3 * np.sqrt(1 / F_LO - 1 / F_HI)
    assert band_noise(frequency, density, F_LO, F_HI) == pytest.approx(expected, rel=1e-12)


def test_flicker_density_at():
    frequency = decade_grid(1e3, 100e6, 2)
    density = np.sqrt(1e-12 / frequency)
    assert density_at(frequency, density, 1e6) == pytest.approx(1e-9, rel=1e-12)
    assert density_at(frequency, density, 2.5e5) == pytest.approx(np.sqrt(1e-12 / 2.5e5), rel=1e-12)


def test_flicker_with_white_floor():
    frequency = decade_grid(1e3, 100e6, 50)
    white, corner = 4e-9, 300e3
    density = white * np.sqrt(1 + corner / frequency)
    expected = white * np.sqrt((F_HI - F_LO) + corner * np.log(F_HI / F_LO))
    assert band_noise(frequency, density, F_LO, F_HI) == pytest.approx(expected, rel=1e-4)


def test_band_on_grid_points():
    frequency = np.array([1e5, 1.5e5, 1e6, 1.7e6, 2e6])
    density = np.array([3e-9, 2e-9, 2e-9, 2e-9, 9e-9])
    assert band_noise(frequency, density, F_LO, F_HI) == pytest.approx(2e-9 * np.sqrt(F_HI - F_LO), rel=1e-12)


# faulty spectra and bands

@pytest.mark.parametrize("f_lo, f_hi", [(5e3, F_HI), (F_LO, 20e6), (20e6, 30e6)])
def test_band_outside_data(f_lo, f_hi):
    frequency = decade_grid(10e3, 10e6, 10)
    density = np.full_like(frequency, 4e-9)
    with pytest.raises(NoiseError, match="outside the data"):
        band_noise(frequency, density, f_lo, f_hi)


def test_density_outside_data():
    frequency = decade_grid(10e3, 10e6, 10)
    density = np.full_like(frequency, 4e-9)
    with pytest.raises(NoiseError, match="outside the data"):
        density_at(frequency, density, 20e6)


def test_sweep_end_rounding_is_accepted():
    frequency = np.array([10e3, 1e6, F_HI * (1 - 1e-13)])
    density = np.full_like(frequency, 4e-9)
    assert band_noise(frequency, density, F_LO, F_HI) == pytest.approx(4e-9 * np.sqrt(F_HI - F_LO), rel=1e-9)


@pytest.mark.parametrize("frequency", [[1e5, 1e6, 1e6, 1e7], [1e5, 1e7, 1e6, 2e7]])
def test_frequency_not_increasing(frequency):
    density = np.full(4, 4e-9)
    with pytest.raises(NoiseError, match="must increase"):
        band_noise(frequency, density, F_LO, F_HI)


@pytest.mark.parametrize("bad, message", [(-1e-9, "negative"), (np.nan, "NaN"), (0.0, "above zero")])
def test_bad_density(bad, message):
    frequency = decade_grid(10e3, 10e6, 10)
    density = np.full_like(frequency, 4e-9)
    density[5] = bad
    with pytest.raises(NoiseError, match=message):
        band_noise(frequency, density, F_LO, F_HI)
    with pytest.raises(NoiseError, match=message):
        density_at(frequency, density, 1e6)


def test_too_few_points():
    with pytest.raises(NoiseError, match="at least two"):
        band_noise([1e6], [4e-9], F_LO, F_HI)


# command line on the ngspice case

def test_command_line_noise(run_post):
    code, figures, stdout, stderr = run_post("noise", "--raw", "rc_noise.raw.txt",
                                             "--at", "1e6", "--band", "150e3", "1.7e6")
    assert code == 0, stderr
    assert stderr == ""
    assert list(figures) == ["noise_1mhz", "noise_band"]

    thermal = np.sqrt(4 * BOLTZMANN * ROOM * 10e3)
    assert figures["noise_1mhz"] == pytest.approx(thermal * 1e9, rel=1e-6)
    assert figures["noise_band"] == pytest.approx(thermal * np.sqrt(F_HI - F_LO) * 1e6, rel=1e-6)
