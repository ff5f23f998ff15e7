# Gain, flatness and high-pass corner

import numpy as np

# Accept frequencies this close to the sweep ends, because ngspice writes the
# last point of a decade sweep with a rounding error.
EDGE_TOLERANCE = 1e-9


class ResponseError(ValueError):
    """An AC response or band that cannot give a figure."""


def check_response(frequency, transfer):
    frequency = np.asarray(frequency)
    transfer = np.asarray(transfer)
    if frequency.ndim != 1 or frequency.shape != transfer.shape:
        raise ResponseError("frequency and transfer must be 1-D vectors of the same length")
    if len(frequency) < 2:
        raise ResponseError(f"response has {len(frequency)} point(s), at least two are needed")
    if np.iscomplexobj(frequency):
        frequency = frequency.real
    frequency = frequency.astype(float)
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0:
        raise ResponseError("frequency must be finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise ResponseError("frequency must increase from point to point")

    magnitude = np.abs(transfer)
    if not np.all(np.isfinite(magnitude)):
        raise ResponseError("transfer holds NaN or infinite values")
    if np.any(magnitude == 0):
        raise ResponseError("transfer is zero at some frequency, so its gain in dB is undefined")
    return frequency, 20 * np.log10(magnitude)


def clip_to_sweep(frequency, value, what):
    low, high = frequency[0], frequency[-1]
    if value < low * (1 - EDGE_TOLERANCE) or value > high * (1 + EDGE_TOLERANCE):
        raise ResponseError(f"{what} {value:g} Hz lies outside the data ({low:g} Hz to {high:g} Hz)")
    return min(max(value, low), high)


def interpolate_db(frequency, gain, at):
    return np.interp(np.log(at), np.log(frequency), gain)


def gain_db(frequency, transfer, at):
    """Gain in dB at one frequency, interpolated on log f."""
    frequency, gain = check_response(frequency, transfer)
    at = clip_to_sweep(frequency, at, "frequency")
    return float(interpolate_db(frequency, gain, at))


def band_gain_db(frequency, transfer, f_lo, f_hi):
    """Gain in dB at every point of a band, with the edges interpolated."""
    frequency, gain = check_response(frequency, transfer)
    if not f_lo < f_hi:
        raise ResponseError(f"band {f_lo:g} Hz to {f_hi:g} Hz must run from low to high")
    f_lo = clip_to_sweep(frequency, f_lo, "band edge")
    f_hi = clip_to_sweep(frequency, f_hi, "band edge")

    inside = (frequency > f_lo) & (frequency < f_hi)
    return np.concatenate((interpolate_db(frequency, gain, [f_lo]),
                           gain[inside],
                           interpolate_db(frequency, gain, [f_hi])))


def flatness_db(frequency, transfer, f_lo, f_hi):
    """Maximum minus minimum of the gain in dB over a band, edges included."""
    band_gain = band_gain_db(frequency, transfer, f_lo, f_hi)
    return float(band_gain.max() - band_gain.min())


def gain_range_db(frequency, transfer, f_lo, f_hi):
    """Lowest and highest gain in dB over a band, edges included."""
    band_gain = band_gain_db(frequency, transfer, f_lo, f_hi)
    return float(band_gain.min()), float(band_gain.max())


def highpass_corner(frequency, transfer, reference, drop_db=3.0):
    """Highest frequency below the reference where the gain is drop_db under
    the gain at the reference, interpolated on log f.
    """
    frequency, gain = check_response(frequency, transfer)
    reference = clip_to_sweep(frequency, reference, "reference frequency")
    target = float(interpolate_db(frequency, gain, reference)) - drop_db

    # walk down from the reference to the first crossing
    below = frequency < reference
    walk_frequency = np.concatenate(([reference], frequency[below][::-1]))
    walk_gain = np.concatenate(([target + drop_db], gain[below][::-1]))
    for index in range(1, len(walk_frequency)):
        if walk_gain[index] <= target:
            upper, lower = index - 1, index
            fraction = (target - walk_gain[lower]) / (walk_gain[upper] - walk_gain[lower])
            log_corner = (np.log(walk_frequency[lower])
                          + fraction * (np.log(walk_frequency[upper]) - np.log(walk_frequency[lower])))
            return float(np.exp(log_corner))

    raise ResponseError(f"gain never falls {drop_db:g} dB under its value at {reference:g} Hz "
                        f"in the data down to {frequency[0]:g} Hz")
