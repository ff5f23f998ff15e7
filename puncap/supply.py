# Supply rejection

import numpy as np

from puncap import response


class SupplyError(ValueError):
    """Two AC runs that cannot give a supply rejection figure."""


def frequency_label(frequency):
    """Short name of a spot frequency for a figure name: 150khz, 1mhz, 1p7mhz."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise SupplyError(f"spot frequency {frequency:g} Hz must be above zero")
    for scale, unit in ((1e9, "ghz"), (1e6, "mhz"), (1e3, "khz"), (1.0, "hz")):
        if frequency >= scale:
            break
    text = f"{frequency / scale:.4g}"
    if "e" in text:
        raise SupplyError(f"spot frequency {frequency:g} Hz has no short name")
    return text.replace(".", "p") + unit


def referred_to_emf(frequency, supply_transfer, emf_transfer):
    """Supply-to-output transfer divided by the EMF-to-output transfer."""
    frequency = np.asarray(frequency)
    supply_transfer = np.asarray(supply_transfer)
    emf_transfer = np.asarray(emf_transfer)
    if supply_transfer.shape != frequency.shape or emf_transfer.shape != frequency.shape:
        raise SupplyError("the supply and EMF transfers must have one value at each frequency")
    if np.any(emf_transfer == 0):
        raise SupplyError("the EMF-to-output transfer is zero at some frequency")
    return supply_transfer / emf_transfer


def rejection_figures(frequency, supply_transfer, emf_transfer, spots, f_lo, f_hi):
    """Supply-to-output gain in dB at each spot and its highest value over the band,
    then the same referred to the EMF.
    """
    if len(spots) == 0:
        raise SupplyError("give at least one spot frequency")
    labels = [frequency_label(spot) for spot in spots]
    if len(set(labels)) != len(labels):
        raise SupplyError(f"spot frequencies {', '.join(labels)} do not have distinct names")

    referred = referred_to_emf(frequency, supply_transfer, emf_transfer)
    figures = {}
    for prefix, transfer in (("vdd_out", supply_transfer), ("vdd_emf", referred)):
        for spot, label in zip(spots, labels):
            figures[f"{prefix}_{label}_db"] = response.gain_db(frequency, transfer, spot)
        figures[f"{prefix}_worst_db"] = response.gain_range_db(frequency, transfer, f_lo, f_hi)[1]
    return figures
