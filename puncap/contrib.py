# Noise contributions by block

import math

# (group, block instance, device prefix); a prefix takes that device or its numbered copies, and an empty
# prefix takes the rest of the block
# The extracted core's units are xmin1 and xmcas1 after the merge, and x0, x1 and so on before it. The shift
# resistor is in series with the feedback resistor, so it counts with it, and the shift's sink and bias apart.
GROUPS = [
    ("input", "xinput", "xin"),
    ("input", "xinput", "xmin"),
    ("cascode", "xinput", "xcas"),
    ("cascode", "xinput", "xmcas"),
    ("core", "xinput", "x"),
    ("replica", "xcascode", ""),
    ("load", "xload", "xld"),
    ("load_cascode", "xload", "xlc"),
    ("resistor", "xfeedback", "xr"),
    ("resistor", "xfeedback", "xshift"),
    ("resistor", "xfeedback", "xbypass"),
    ("level_shift", "xfeedback", ""),
    ("follower", "xfollower", "xfol"),
    ("source", "xfollower", "xsrc"),
    ("bias", "xbias", ""),
    ("settle", "xsettle", ""),
]

# ngspice's names for the parts of one device's noise, beside its total
PART_SUFFIXES = (".id", ".1overf", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps",
                 ".rbsb", ".rd", ".rg", ".rs", "_1overf", "_thermal")


class ContributionError(ValueError):
    """Device contributions that do not add up to the output noise."""


def device_totals(vectors):
    """The total output noise density of each device, keyed by its vector name."""
    totals = {}
    for name, value in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if name.endswith(PART_SUFFIXES):
            continue
        totals[name] = value
    return totals


def group_of(name):
    """The group of a device from its instance path below the amplifier core."""
    parts = name.split(".")
    if "xcore" not in parts:
        return "bench"
    index = parts.index("xcore")
    block = parts[index + 1] if index + 1 < len(parts) else ""
    device = parts[index + 2] if index + 2 < len(parts) else ""
    for group, group_block, prefix in GROUPS:
        rest = device[len(prefix):]
        if block == group_block and device.startswith(prefix) and (prefix == "" or rest == "" or rest.isdigit()):
            return group
    return "other"


def grouped_at_input(vectors, tolerance=0.01):
    """Noise density of each group referred to the input, in V/rtHz.

    vectors holds one frequency point of an ngspice noise plot written with
    ptspersum: onoise_spectrum, inoise_spectrum and one density per device
    and part, all in V/rtHz. The device totals must add in power to the
    output noise within tolerance, so a device that was missed or counted
    twice shows as an error.
    """
    output = vectors["onoise_spectrum"]
    gain = output / vectors["inoise_spectrum"]
    totals = device_totals(vectors)
    if not totals:
        raise ContributionError("the plot holds no device contributions; run .noise with ptspersum")
    power_sum = sum(value ** 2 for value in totals.values())
    if abs(power_sum / output ** 2 - 1) > tolerance:
        raise ContributionError(
            f"device contributions add to {math.sqrt(power_sum):.4g} V/rtHz at the output against "
            f"{output:.4g} V/rtHz in onoise_spectrum")

    power = {}
    for name, value in totals.items():
        group = group_of(name)
        power[group] = power.get(group, 0.0) + value ** 2
    return {group: math.sqrt(value) / gain for group, value in power.items()}
