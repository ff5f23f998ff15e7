# Supply rejection tests

import numpy as np
import pytest

from puncap.response import ResponseError
from puncap.supply import SupplyError, frequency_label, referred_to_emf, rejection_figures

SPOTS = (150e3, 1e6, 1.7e6)
F_LO, F_HI = 150e3, 1.7e6


def grid(per_decade=40):
    return np.logspace(5, np.log10(2e6), int(round(np.log10(20) * per_decade)) + 1)


def db(value):
    return 20 * np.log10(abs(value))


# names

@pytest.mark.parametrize("frequency, label", [(150e3, "150khz"), (1e6, "1mhz"), (1.7e6, "1p7mhz"), (20.0, "20hz")])
def test_frequency_label(frequency, label):
    assert frequency_label(frequency) == label


@pytest.mark.parametrize("frequency", [0.0, -1e6, np.nan])
def test_bad_spot_frequency(frequency):
    with pytest.raises(SupplyError, match="above zero"):
        frequency_label(frequency)


# figures on known responses

def test_flat_responses():
    frequency = grid()
    supply = np.full(frequency.shape, 0.01 + 0j)
    emf = np.full(frequency.shape, -2.0 + 0j)
    figures = rejection_figures(frequency, supply, emf, SPOTS, F_LO, F_HI)
    assert list(figures) == ["vdd_out_150khz_db", "vdd_out_1mhz_db", "vdd_out_1p7mhz_db", "vdd_out_worst_db",
                             "vdd_emf_150khz_db", "vdd_emf_1mhz_db", "vdd_emf_1p7mhz_db", "vdd_emf_worst_db"]
    for name, value in figures.items():
        expected = -40.0 if name.startswith("vdd_out") else -40.0 - db(2.0)
        assert value == pytest.approx(expected, abs=1e-9), name


@pytest.mark.parametrize("slope", [+1, -1])
def test_worst_is_the_highest_gain_in_either_order(slope):
    frequency = grid()
    # the supply gain rises or falls by 20 dB a decade about 1 MHz
    supply = 0.01 * (frequency / 1e6) ** slope
    emf = np.full(frequency.shape, 2.0)
    figures = rejection_figures(frequency, supply, emf, SPOTS, F_LO, F_HI)
    edge = F_HI if slope > 0 else F_LO
    assert figures["vdd_out_worst_db"] == pytest.approx(-40.0 + slope * 20 * np.log10(edge / 1e6), abs=1e-6)
    assert figures["vdd_out_150khz_db"] == pytest.approx(-40.0 + slope * 20 * np.log10(0.15), abs=1e-6)
    assert figures["vdd_emf_worst_db"] == pytest.approx(figures["vdd_out_worst_db"] - db(2.0), abs=1e-6)


def test_peak_inside_the_band():
    frequency = grid()
    supply = 0.01 * np.ones(frequency.shape)
    supply[np.argmin(abs(frequency - 500e3))] = 0.1
    emf = 2.0 * np.ones(frequency.shape)
    figures = rejection_figures(frequency, supply, emf, SPOTS, F_LO, F_HI)
    assert figures["vdd_out_worst_db"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["vdd_out_1mhz_db"] == pytest.approx(-40.0, abs=1e-9)


def test_referred_figure_divides_by_the_emf_gain():
    frequency = grid()
    # a flat supply gain over an EMF gain that falls 20 dB a decade rises towards the top edge
    supply = np.full(frequency.shape, 0.02)
    emf = 2.0 * (frequency / 1e6) ** -1
    figures = rejection_figures(frequency, supply, emf, SPOTS, F_LO, F_HI)
    assert figures["vdd_out_worst_db"] == pytest.approx(db(0.02), abs=1e-9)
    assert figures["vdd_emf_1mhz_db"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["vdd_emf_worst_db"] == pytest.approx(-40.0 + 20 * np.log10(1.7), abs=1e-6)


# faulty inputs

def test_silent_emf_run():
    frequency = grid()
    with pytest.raises(SupplyError, match="zero"):
        referred_to_emf(frequency, np.ones(frequency.shape), np.zeros(frequency.shape))


def test_band_outside_the_sweep():
    frequency = grid()
    with pytest.raises(ResponseError, match="outside the data"):
        rejection_figures(frequency, np.ones(frequency.shape), np.ones(frequency.shape), SPOTS, 50e3, F_HI)


def test_spots_with_one_name():
    frequency = grid()
    with pytest.raises(SupplyError, match="distinct"):
        rejection_figures(frequency, np.ones(frequency.shape), np.ones(frequency.shape), (1e6, 1.00001e6), F_LO, F_HI)


# command line on the ngspice RC cases (10 kOhm from the supply, 1 kOhm to ground, 1 nF from the EMF)

def rc_transfers(frequency):
    conductance = 1 / 10e3 + 1 / 1e3 + 2j * np.pi * frequency * 1e-9
    return (1 / 10e3) / conductance, 2j * np.pi * frequency * 1e-9 / conductance


PSRR_ARGUMENTS = ("--out", "v(out)", "--supply", "v(vdd)", "--emf", "v(emf)",
                  "--at", "150e3", "1e6", "1.7e6", "--band", "150e3", "1.7e6")


def test_command_line_psrr(run_post):
    code, figures, _, stderr = run_post("psrr", "--supply-raw", "supply_rc_vdd.raw.txt",
                                        "--emf-raw", "supply_rc_emf.raw.txt", *PSRR_ARGUMENTS)
    assert code == 0, stderr
    for spot, label in zip(SPOTS, ("150khz", "1mhz", "1p7mhz")):
        supply, emf = rc_transfers(spot)
        assert figures[f"vdd_out_{label}_db"] == pytest.approx(db(supply), abs=0.02)
        assert figures[f"vdd_emf_{label}_db"] == pytest.approx(db(supply / emf), abs=0.02)

    # both transfers fall or rise monotonically, so the worst lies at a band edge
    supply, emf = rc_transfers(np.array([F_LO, F_HI]))
    assert figures["vdd_out_worst_db"] == pytest.approx(db(supply[0]), abs=0.02)
    assert figures["vdd_emf_worst_db"] == pytest.approx(db(supply[0] / emf[0]), abs=0.02)


def test_command_line_psrr_other_grid(run_post):
    code, _, stdout, stderr = run_post("psrr", "--supply-raw", "supply_rc_vdd.raw.txt",
                                       "--emf-raw", "rc_ac.raw.txt", "--out", "v(out)", "--supply", "v(vdd)",
                                       "--emf", "v(emf)", "--at", "1e6", "--band", "150e3", "1.7e6")
    assert code != 0
    assert stdout == ""
    assert "different frequency points" in stderr


@pytest.mark.parametrize("emf_raw, message", [("missing.raw.txt", "not found"), ("rc_ac_cut.raw.txt", "truncated")])
def test_command_line_psrr_bad_file(run_post, emf_raw, message):
    code, _, stdout, stderr = run_post("psrr", "--supply-raw", "supply_rc_vdd.raw.txt", "--emf-raw", emf_raw,
                                       *PSRR_ARGUMENTS)
    assert code != 0
    assert stdout == ""
    assert message in stderr
