# Loop gain combination and margins

import numpy as np
import pytest

from puncap.loop import LoopError, loop_gain, margins


def injections(gm, r_out, r_forward, ratio):
    """Node values of both runs for a transconductor gm into r_out that feeds a
    network of input resistance r_forward and attenuation ratio back to its gate."""
    # voltage run: v_forward - v_return = 1 through the probe
    # KCL at the return node: gm ratio v_forward + v_return / r_out + v_forward / r_forward = 0
    v_forward = 1 / (1 + r_out * (gm * ratio + 1 / r_forward))
    v_return = v_forward - 1
    # current run: 1 A into the joined node, i_x into the forward network
    v_node = 1 / (gm * ratio + 1 / r_out + 1 / r_forward)
    i_x = v_node / r_forward
    return v_forward, v_return, i_x


def test_resistive_loop_gain_is_exact():
    # T = gm (r_out || r_forward) ratio = 1 mS x 16.67 kOhm x 0.5 = 8.33
    v_forward, v_return, i_x = injections(1e-3, 100e3, 20e3, 0.5)
    gain = loop_gain(v_forward, v_return, i_x)
    assert gain.real == pytest.approx(1e-3 * (100e3 * 20e3 / 120e3) * 0.5, rel=1e-12)
    assert abs(gain.imag) < 1e-12


def test_single_injections_differ_from_the_combination():
    v_forward, v_return, i_x = injections(1e-3, 100e3, 20e3, 0.5)
    voltage_only = -v_return / v_forward
    assert voltage_only.real == pytest.approx(55, rel=1e-9)
    assert loop_gain(v_forward, v_return, i_x).real == pytest.approx(8.333333, rel=1e-6)


def test_swapped_load_ratio_gives_the_same_gain():
    # the same T with the impedances the other way round
    first = loop_gain(*injections(1e-3, 20e3, 100e3, 0.5))
    second = loop_gain(*injections(1e-3, 100e3, 20e3, 0.5))
    assert first.real == pytest.approx(second.real, rel=1e-12)


def one_pole_two_pole(frequency, dc_gain, pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole) * (1 + s / second_pole))


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(2, 10, 801)
    gain = one_pole_two_pole(frequency, 1000, 1e4, 2e7)
    crossing, margin = margins(frequency, gain)
    # exact crossing from |T| = 1
    exact = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    assert crossing == pytest.approx(exact, rel=0.02)
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 2e7))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 45 < margin < 70


def test_margin_catches_a_doubled_second_pole():
    frequency = np.logspace(2, 10, 801)
    _, tight = margins(frequency, one_pole_two_pole(frequency, 1000, 1e4, 1e7))
    _, loose = margins(frequency, one_pole_two_pole(frequency, 1000, 1e4, 2e7))
    assert loose - tight > 10


def test_no_crossing_fails():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(LoopError, match="never falls"):
        margins(frequency, one_pole_two_pole(frequency, 1000, 1e4, 1e9))


def test_positive_feedback_fails():
    frequency = np.logspace(2, 8, 41)
    with pytest.raises(LoopError, match="not positive"):
        margins(frequency, -one_pole_two_pole(frequency, 1000, 1e4, 1e7))


def test_zero_probe_fails():
    with pytest.raises(LoopError):
        loop_gain([1.0], [0.5], [0.0])
