# Tone gain and harmonic distortion tests

import numpy as np
import pytest

from puncap.tone import ToneError, gain_db, harmonic_amplitudes, harmonic_dbc, hd2_dbc, hd3_dbc

F0 = 1e6
PERIOD = 1 / F0


def variable_time(periods, points_per_period, seed=7):
    """Time points with a step that wanders like a simulator's."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, periods * points_per_period) * PERIOD / points_per_period
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (periods * PERIOD / time[-1])


def tone(time, *components, offset=0.0):
    """Sum of (harmonic, amplitude, phase) sine components on a DC offset."""
    signal = np.full_like(time, offset)
    for harmonic, amplitude, phase in components:
        signal += amplitude * np.sin(2 * np.pi * harmonic * F0 * time + phase)
    return signal


# harmonic amplitudes

@pytest.mark.parametrize("components", [
    # fundamental far above H3, with H2 between them
    [(1, 0.15, 0.3), (2, 0.01, 1.0), (3, 1.5e-4, -0.7)],
    # H3 far above the fundamental, H2 between them
    [(1, 1e-3, 0.3), (2, 0.05, 2.0), (3, 0.2, 0.5)],
    # the same levels listed from H3 down and with cosine phases
    [(3, 0.2, np.pi / 2), (2, 0.05, 0.0), (1, 1e-3, -np.pi / 2)],
    # H2 below H3
    [(3, 0.03, 1.2), (1, 0.4, 0.0), (2, 2e-5, 0.1)],
])
def test_each_harmonic_is_found_by_frequency(components):
    time = variable_time(12, 200)
    signal = tone(time, *components, offset=0.9)
    amplitudes = harmonic_amplitudes(time, signal, F0, 0.0, time[-1])
    for harmonic, amplitude, _ in components:
        assert amplitudes[harmonic - 1] == pytest.approx(amplitude, rel=1e-4, abs=1e-7)


@pytest.mark.parametrize("a1, a3", [(0.15, 1.5e-4), (1e-3, 0.2)])
def test_hd3_of_unequal_tones(a1, a3):
    time = variable_time(12, 200)
    signal = tone(time, (3, a3, 0.4), (2, 0.3 * max(a1, a3), 0.0), (1, a1, -1.3))
    assert hd3_dbc(time, signal, F0, 0.0, time[-1]) == pytest.approx(20 * np.log10(a3 / a1), abs=0.01)


@pytest.mark.parametrize("a2, a3", [(3e-3, 1e-4), (1e-4, 3e-3)])
def test_hd2_and_hd3_are_not_swapped(a2, a3):
    time = variable_time(12, 200)
    signal = tone(time, (1, 0.15, 0.2), (2, a2, -0.6), (3, a3, 1.1), offset=0.8)
    assert hd2_dbc(time, signal, F0, 0.0, time[-1]) == pytest.approx(20 * np.log10(a2 / 0.15), abs=0.01)
    assert hd3_dbc(time, signal, F0, 0.0, time[-1]) == pytest.approx(20 * np.log10(a3 / 0.15), abs=0.01)


def test_hd2_above_the_fundamental():
    time = variable_time(12, 200)
    signal = tone(time, (2, 0.2, 0.0), (1, 0.02, 0.5))
    assert hd2_dbc(time, signal, F0, 0.0, time[-1]) == pytest.approx(20.0, abs=0.01)


def test_fundamental_is_no_harmonic():
    time = variable_time(12, 200)
    signal = tone(time, (1, 0.1, 0.0))
    with pytest.raises(ToneError, match="2 or above"):
        harmonic_dbc(time, signal, F0, 0.0, time[-1], 1)


def test_sign_of_the_third_harmonic():
    time = variable_time(12, 200)
    emf = tone(time, (1, 0.1, 0.0))
    same = tone(time, (1, 0.2, 0.0), (3, 2e-4, 0.0))
    opposite = tone(time, (1, 0.2, 0.0), (3, -2e-4, 0.0))
    for out in (same, opposite, -same):
        assert hd3_dbc(time, out, F0, 0.0, time[-1]) == pytest.approx(-60.0, abs=0.01)
        assert gain_db(time, out, emf, F0, 0.0, time[-1]) == pytest.approx(20 * np.log10(2), abs=1e-4)


# gain

def test_inverting_gain_with_phase_shift():
    time = variable_time(12, 200)
    emf = tone(time, (1, 0.1, 0.4))
    out = tone(time, (1, -0.25, 0.4 + 0.9), (3, 1e-3, 0.0), offset=0.9)
    assert gain_db(time, out, emf, F0, 0.0, time[-1]) == pytest.approx(20 * np.log10(2.5), abs=1e-4)


def test_window_takes_whole_periods():
    time = variable_time(20, 200)
    signal = tone(time, (1, 0.1, 0.0), (3, 1e-4, 0.2), (5, 0.02, 0.0))
    start = 3.37 * PERIOD
    amplitudes = harmonic_amplitudes(time, signal, F0, start, start + 7.6 * PERIOD)
    assert amplitudes == pytest.approx([0.1, 0.0, 1e-4], rel=1e-4, abs=1e-7)


def test_coarse_simulator_steps():
    time = variable_time(10, 25)
    signal = tone(time, (1, 0.15, 0.0), (3, 1.5e-4, 0.8))
    assert hd3_dbc(time, signal, F0, 0.0, time[-1]) == pytest.approx(-60.0, abs=0.05)


# faulty windows and fundamentals

def test_window_shorter_than_five_periods():
    time = variable_time(12, 200)
    signal = tone(time, (1, 0.1, 0.0))
    with pytest.raises(ToneError, match="at least 5"):
        harmonic_amplitudes(time, signal, F0, 2 * PERIOD, 6.9 * PERIOD)
    assert harmonic_amplitudes(time, signal, F0, 2 * PERIOD, 7 * PERIOD)[0] == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("t0, t1", [(-1e-7, 8e-6), (2e-6, 13e-6)])
def test_window_outside_data(t0, t1):
    time = variable_time(12, 200)
    signal = tone(time, (1, 0.1, 0.0))
    with pytest.raises(ToneError, match="outside the data"):
        harmonic_amplitudes(time, signal, F0, t0, t1)


def test_window_backwards():
    time = variable_time(12, 200)
    signal = tone(time, (1, 0.1, 0.0))
    with pytest.raises(ToneError, match="must run forward"):
        harmonic_amplitudes(time, signal, F0, 10e-6, 1e-6)


@pytest.mark.parametrize("f0", [0.0, -1e6, np.nan])
def test_bad_fundamental(f0):
    time = variable_time(12, 200)
    signal = tone(time, (1, 0.1, 0.0))
    with pytest.raises(ToneError, match="must be above zero"):
        harmonic_amplitudes(time, signal, f0, 0.0, time[-1])


def test_silent_emf():
    time = variable_time(12, 200)
    out = tone(time, (1, 0.1, 0.0))
    with pytest.raises(ToneError, match="EMF has no component"):
        gain_db(time, out, np.zeros_like(time), F0, 0.0, time[-1])


# command line on the ngspice case (out = -2 emf + 0.5 emf^3, emf = 0.2 V peak)

def cubic_stage_figures():
    a1 = abs(-2 * 0.2 + 3 * 0.5 * 0.2**3 / 4)
    a3 = 0.5 * 0.2**3 / 4
    return 20 * np.log10(a1 / 0.2), 20 * np.log10(a3 / a1)


def test_command_line_tone(run_post):
    code, figures, stdout, stderr = run_post("tone", "--raw", "cubic_tone.raw.txt", "--out", "v(out)",
                                             "--ref", "v(emf)", "--f0", "1e6", "--window", "0", "5e-6")
    assert code == 0, stderr
    assert stderr == ""
    assert list(figures) == ["gain_db", "hd2_dbc", "hd3_dbc"]

    expected_gain, expected_hd3 = cubic_stage_figures()
    assert figures["gain_db"] == pytest.approx(expected_gain, abs=1e-3)
    assert figures["hd2_dbc"] < -100
    assert figures["hd3_dbc"] == pytest.approx(expected_hd3, abs=0.05)


# command line on the second ngspice case (out = -2 emf + 0.3 emf^2 + 0.5 emf^3, emf = 0.2 V peak)

def test_command_line_second_and_third_harmonic(run_post):
    code, figures, _, stderr = run_post("tone", "--raw", "polynomial_tone.raw.txt", "--out", "v(out)",
                                        "--ref", "v(emf)", "--f0", "1e6", "--window", "0", "5e-6")
    assert code == 0, stderr
    a1 = abs(-2 * 0.2 + 3 * 0.5 * 0.2**3 / 4)
    a2 = 0.3 * 0.2**2 / 2
    a3 = 0.5 * 0.2**3 / 4
    assert figures["gain_db"] == pytest.approx(20 * np.log10(a1 / 0.2), abs=1e-3)
    assert figures["hd2_dbc"] == pytest.approx(20 * np.log10(a2 / a1), abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(a3 / a1), abs=0.05)


def test_command_line_tone_without_reference(run_post):
    code, figures, _, stderr = run_post("tone", "--raw", "cubic_tone.raw.txt", "--out", "v(out)",
                                        "--f0", "1e6", "--window", "0", "5e-6")
    assert code == 0, stderr
    assert list(figures) == ["hd2_dbc", "hd3_dbc"]


def test_command_line_short_window(run_post):
    code, _, stdout, stderr = run_post("tone", "--raw", "cubic_tone.raw.txt", "--out", "v(out)",
                                       "--ref", "v(emf)", "--f0", "1e6", "--window", "1e-6", "5e-6")
    assert code != 0
    assert stdout == ""
    assert "at least 5" in stderr
