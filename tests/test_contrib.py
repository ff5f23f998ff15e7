# Noise contribution grouping tests

import math

import pytest

from puncap.contrib import ContributionError, group_of, grouped_at_input

INPUT = "onoise.m.xdut.xcore.xinput.xin{}.msky130_fd_pr__nfet_01v8"
CASCODE = "onoise.m.xdut.xcore.xinput.xcas1.msky130_fd_pr__nfet_01v8"
RESISTOR = "onoise_r.xdut.xcore.xfeedback.xr1.rbody"
BENCH = "onoise_rl"


def plot_point(devices, gain=2.0):
    """One noise point whose output is the power sum of the devices."""
    output = math.sqrt(sum(value ** 2 for value in devices.values()))
    vectors = {"onoise_spectrum": output, "inoise_spectrum": output / gain}
    vectors.update(devices)
    return vectors


# grouping by instance path

def test_groups_by_block_and_prefix():
    assert group_of(INPUT.format(7)) == "input"
    assert group_of(CASCODE) == "cascode"
    assert group_of("onoise.m.xdut.xcore.xcascode.xrin2.msky130_fd_pr__nfet_01v8") == "replica"
    assert group_of("onoise.m.xdut.xcore.xinput.x1207.msky130_fd_pr__nfet_01v8") == "core"
    assert group_of("onoise.m.xdut.xcore.xinput.xmin63.msky130_fd_pr__nfet_01v8") == "input"
    assert group_of("onoise.m.xdut.xcore.xinput.xmcas8.msky130_fd_pr__nfet_01v8") == "cascode"
    assert group_of("onoise.m.xdut.xcore.xinput.xcf1.cap") == "other"
    assert group_of("onoise.m.xdut.xcore.xload.xlc2.msky130_fd_pr__pfet_01v8_lvt") == "load_cascode"
    assert group_of("onoise.m.xdut.xcore.xfollower.xsrc3.msky130_fd_pr__pfet_01v8") == "source"
    assert group_of(RESISTOR) == "resistor"
    assert group_of("onoise.r.xdut.xcore.xfeedback.xshift.rbody") == "resistor"
    assert group_of("onoise.r.xdut.xcore.xfeedback.xrb2.rbody") == "level_shift"
    assert group_of("onoise.m.xdut.xcore.xfeedback.xsink.msky130_fd_pr__nfet_01v8") == "level_shift"
    assert group_of("onoise.m.xdut.xcore.xfeedback.xsinkx.msky130_fd_pr__nfet_01v8") == "level_shift"
    assert group_of(BENCH) == "bench"


# power sum and input referral

def test_two_equal_units_add_in_power():
    vectors = plot_point({INPUT.format(1): 4e-9, INPUT.format(2): 4e-9, RESISTOR: 2e-9}, gain=2.0)
    result = grouped_at_input(vectors)

    # two 4 nV units give 5.66 nV, not 8, and the gain of 2 halves both groups
    assert result["input"] == pytest.approx(4e-9 * math.sqrt(2) / 2, rel=1e-12)
    assert result["resistor"] == pytest.approx(1e-9, rel=1e-12)


def test_parts_are_not_counted_twice():
    devices = {INPUT.format(1): 4e-9, CASCODE: 3e-9}
    vectors = plot_point(devices)
    vectors[INPUT.format(1) + ".id"] = 3e-9
    vectors[INPUT.format(1) + ".1overf"] = 2.6e-9
    vectors[RESISTOR + "_thermal"] = 1e-9
    result = grouped_at_input(vectors)
    assert set(result) == {"input", "cascode"}
    assert result["cascode"] == pytest.approx(1.5e-9, rel=1e-12)


# inputs that must fail

def test_missing_device_fails():
    vectors = plot_point({INPUT.format(1): 4e-9, CASCODE: 3e-9})
    del vectors[CASCODE]
    with pytest.raises(ContributionError, match="add to"):
        grouped_at_input(vectors)


def test_plot_without_contributions_fails():
    with pytest.raises(ContributionError, match="ptspersum"):
        grouped_at_input({"onoise_spectrum": 1e-8, "inoise_spectrum": 5e-9})
