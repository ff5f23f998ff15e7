# Gain, flatness and high-pass corner tests

import numpy as np
import pytest

from puncap.response import ResponseError, flatness_db, gain_db, gain_range_db, highpass_corner

F_LO, F_HI = 150e3, 1.7e6
REFERENCE = 1e6


def decade_grid(start, stop, per_decade):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * per_decade)) + 1)


def first_order_highpass(frequency, gain, corner):
    s = 1j * frequency / corner
    return gain * s / (1 + s)


def from_db(gain):
    return 10 ** (np.asarray(gain) / 20)


# first-order high-pass

def test_highpass_gain():
    frequency = decade_grid(1e3, 10e6, 50)
    transfer = first_order_highpass(frequency, 2.0, 12e3)
    expected = 20 * np.log10(2.0) - 10 * np.log10(1 + (12e3 / REFERENCE) ** 2)
    assert gain_db(frequency, transfer, REFERENCE) == pytest.approx(expected, abs=1e-6)


def test_highpass_corner():
    frequency = decade_grid(1e3, 10e6, 50)
    corner = 12e3
    transfer = first_order_highpass(frequency, 2.0, corner)

    # solve |H(f)|^2 = |H(1 MHz)|^2 / 10^0.3 for the first-order section
    expected = corner / np.sqrt(10**0.3 * (1 + (corner / REFERENCE) ** 2) - 1)
    assert highpass_corner(frequency, transfer, REFERENCE) == pytest.approx(expected, rel=1e-4)


def test_sign_and_phase_do_not_matter():
    frequency = decade_grid(1e3, 10e6, 50)
    transfer = first_order_highpass(frequency, 2.0, 12e3)
    for turned in (-transfer, transfer * np.exp(1j * 2.1), np.conj(transfer)):
        assert gain_db(frequency, turned, REFERENCE) == pytest.approx(gain_db(frequency, transfer, REFERENCE))
        assert flatness_db(frequency, turned, F_LO, F_HI) == pytest.approx(flatness_db(frequency, transfer, F_LO, F_HI))
        assert highpass_corner(frequency, turned, REFERENCE) == pytest.approx(highpass_corner(frequency, transfer, REFERENCE))


def test_highest_crossing_is_taken():
    frequency = np.array([1e3, 5e3, 20e3, 50e3, 100e3, 200e3, 1e6, 2e6])
    gain = np.array([-20, -10, -2, 0, -5, 0, 0, 0])
    expected = 100e3 * (200e3 / 100e3) ** (2 / 5)
    assert highpass_corner(frequency, from_db(gain), REFERENCE) == pytest.approx(expected, rel=1e-12)


def test_no_crossing():
    frequency = decade_grid(100e3, 10e6, 10)
    transfer = first_order_highpass(frequency, 2.0, 12e3)
    with pytest.raises(ResponseError, match="never falls 3 dB"):
        highpass_corner(frequency, transfer, REFERENCE)


# flatness

def test_known_ripple():
    frequency = decade_grid(10e3, 10e6, 400)
    ripple = 0.15 * np.sin(2 * np.pi * np.log10(frequency) / 0.2)
    transfer = from_db(6.0 + ripple) * np.exp(1j * frequency / 1e6)
    assert flatness_db(frequency, transfer, F_LO, F_HI) == pytest.approx(0.30, abs=1e-3)


@pytest.mark.parametrize("peak_at, peak, dip_at, dip", [
    (10**5.5, 0.30, 1e6, -0.12),
    (1e6, 0.08, 10**5.5, -0.25),
])
def test_peak_and_dip_in_either_order(peak_at, peak, dip_at, dip):
    frequency = decade_grid(10e3, 10e6, 10)
    gain = np.full_like(frequency, 6.0)
    gain[np.argmin(abs(frequency - peak_at))] += peak
    gain[np.argmin(abs(frequency - dip_at))] += dip
    assert flatness_db(frequency, from_db(gain), F_LO, F_HI) == pytest.approx(peak - dip, abs=1e-12)


def test_band_edges_are_interpolated():
    frequency = decade_grid(10e3, 10e6, 10)
    gain = 0.5 * np.log10(frequency / 1e5)
    expected = 0.5 * np.log10(F_HI / F_LO)
    assert flatness_db(frequency, from_db(gain), F_LO, F_HI) == pytest.approx(expected, abs=1e-12)


# gain range over the band

@pytest.mark.parametrize("peak_at, peak, dip_at, dip", [
    (10**5.5, 0.30, 1e6, -0.12),
    (1e6, 0.08, 10**5.5, -0.25),
])
def test_range_takes_dip_and_peak_in_either_order(peak_at, peak, dip_at, dip):
    frequency = decade_grid(10e3, 10e6, 10)
    gain = np.full_like(frequency, 4.6)
    gain[np.argmin(abs(frequency - peak_at))] += peak
    gain[np.argmin(abs(frequency - dip_at))] += dip
    low, high = gain_range_db(frequency, from_db(gain), F_LO, F_HI)
    assert low == pytest.approx(4.6 + dip, abs=1e-12)
    assert high == pytest.approx(4.6 + peak, abs=1e-12)


def test_range_edges_are_interpolated():
    # a gain that falls through the band is taken at its edges, not at the grid points beyond them
    frequency = decade_grid(10e3, 10e6, 10)
    gain = 6.0 - 0.5 * np.log10(frequency / 1e5)
    low, high = gain_range_db(frequency, from_db(gain), F_LO, F_HI)
    assert low == pytest.approx(6.0 - 0.5 * np.log10(F_HI / 1e5), abs=1e-12)
    assert high == pytest.approx(6.0 - 0.5 * np.log10(F_LO / 1e5), abs=1e-12)


def test_band_in_wrong_order():
    frequency = decade_grid(10e3, 10e6, 10)
    with pytest.raises(ResponseError, match="must run from low to high"):
        flatness_db(frequency, np.ones_like(frequency), F_HI, F_LO)


# faulty responses

def test_gain_outside_data():
    frequency = decade_grid(10e3, 500e3, 10)
    with pytest.raises(ResponseError, match="outside the data"):
        gain_db(frequency, np.ones_like(frequency), REFERENCE)
    with pytest.raises(ResponseError, match="outside the data"):
        flatness_db(frequency, np.ones_like(frequency), F_LO, F_HI)


def test_frequency_not_increasing():
    frequency = np.array([1e3, 1e5, 1e4, 1e7])
    with pytest.raises(ResponseError, match="must increase"):
        gain_db(frequency, np.ones(4), REFERENCE)


def test_zero_transfer():
    frequency = decade_grid(10e3, 10e6, 10)
    transfer = np.ones_like(frequency)
    transfer[3] = 0
    with pytest.raises(ResponseError, match="zero"):
        gain_db(frequency, transfer, REFERENCE)


# command line on the ngspice case (source ac 2 90, C = 1 nF, R = 10 kOhm)

AC_ARGUMENTS = ("--at", "1e6", "--band", "150e3", "1.7e6")
RC_CORNER = 1 / (2 * np.pi * 10e3 * 1e-9)


def test_command_line_ac(run_post):
    code, figures, stdout, stderr = run_post("ac", "--raw", "rc_ac.raw.txt", "--out", "v(out)", "--ref", "v(emf)",
                                             *AC_ARGUMENTS)
    assert code == 0, stderr
    assert stderr == ""
    assert list(figures) == ["gain_db", "flatness_db", "hp_corner_khz", "gain_min_db", "gain_max_db"]

    expected_gain = -10 * np.log10(1 + (RC_CORNER / REFERENCE) ** 2)
    expected_flatness = 10 * np.log10((1 + (RC_CORNER / F_LO) ** 2) / (1 + (RC_CORNER / F_HI) ** 2))
    expected_corner = RC_CORNER / np.sqrt(10**0.3 * (1 + (RC_CORNER / REFERENCE) ** 2) - 1)
    assert figures["gain_db"] == pytest.approx(expected_gain, abs=1e-3)
    assert figures["flatness_db"] == pytest.approx(expected_flatness, abs=2e-3)
    assert figures["hp_corner_khz"] == pytest.approx(expected_corner / 1e3, rel=0.01)

    # the high-pass response is lowest at the bottom edge of the band
    assert figures["gain_min_db"] == pytest.approx(-10 * np.log10(1 + (RC_CORNER / F_LO) ** 2), abs=2e-3)
    assert figures["gain_max_db"] == pytest.approx(-10 * np.log10(1 + (RC_CORNER / F_HI) ** 2), abs=2e-3)


def test_command_line_ac_without_reference(run_post):
    _, with_reference, _, _ = run_post("ac", "--raw", "rc_ac.raw.txt", "--out", "v(out)", "--ref", "v(emf)",
                                       *AC_ARGUMENTS)
    code, alone, _, stderr = run_post("ac", "--raw", "rc_ac.raw.txt", "--out", "v(out)", *AC_ARGUMENTS)
    assert code == 0, stderr
    assert alone["gain_db"] == pytest.approx(with_reference["gain_db"] + 20 * np.log10(2), abs=1e-9)
    assert alone["flatness_db"] == pytest.approx(with_reference["flatness_db"], abs=1e-9)
    assert alone["hp_corner_khz"] == pytest.approx(with_reference["hp_corner_khz"], rel=1e-9)


def test_command_line_unknown_vector(run_post):
    code, _, stdout, stderr = run_post("ac", "--raw", "rc_ac.raw.txt", "--out", "v(outp)", *AC_ARGUMENTS)
    assert code != 0
    assert stdout == ""
    assert "no vector 'v(outp)'" in stderr


def test_command_line_wrong_plot(run_post):
    code, _, stdout, stderr = run_post("ac", "--raw", "rc_noise.raw.txt", "--out", "inoise_spectrum", *AC_ARGUMENTS)
    assert code != 0
    assert stdout == ""
    assert "where 'AC Analysis' is expected" in stderr


def test_command_line_uses_current_folder(run_post, cases):
    code, figures, _, stderr = run_post("ac", "--raw", "rc_ac.raw.txt", "--out", "v(out)", *AC_ARGUMENTS,
                                        folder=None, cwd=cases)
    assert code == 0, stderr
    assert list(figures) == ["gain_db", "flatness_db", "hp_corner_khz", "gain_min_db", "gain_max_db"]
