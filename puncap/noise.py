# Noise density and band noise

import numpy as np

# Accept band edges this close to the sweep ends, because ngspice writes the
# last point of a decade sweep with a rounding error.
EDGE_TOLERANCE = 1e-9


class NoiseError(ValueError):
    """A noise spectrum or band that cannot give a figure."""


def check_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise NoiseError("frequency and density must be 1-D vectors of the same length")
    if len(frequency) < 2:
        raise NoiseError(f"spectrum has {len(frequency)} point(s), at least two are needed")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0:
        raise NoiseError("frequency must be finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency must increase from point to point")
    if np.any(np.isnan(density)):
        raise NoiseError("density holds NaN")
    if np.any(density < 0):
        raise NoiseError("density holds negative values")
    if not np.all(np.isfinite(density)) or np.any(density == 0):
        raise NoiseError("density must be finite and above zero for log-log interpolation")
    return frequency, density


def clip_to_sweep(frequency, value, what):
    low, high = frequency[0], frequency[-1]
    if value < low * (1 - EDGE_TOLERANCE) or value > high * (1 + EDGE_TOLERANCE):
        raise NoiseError(f"{what} {value:g} Hz lies outside the data ({low:g} Hz to {high:g} Hz)")
    return min(max(value, low), high)


def interpolate_loglog(frequency, density, at):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def density_at(frequency, density, at):
    """Spectral density at one frequency, interpolated on log f and log S."""
    frequency, density = check_spectrum(frequency, density)
    at = clip_to_sweep(frequency, at, "frequency")
    return float(interpolate_loglog(frequency, density, at))


def power_law_integral(f_a, f_b, p_a, p_b):
    """Integral of P from f_a to f_b where P is a power law through both ends."""
    ratio = np.log(f_b / f_a)
    exponent = np.log(p_b / p_a) / ratio

    # Use expm1 so that a 1/f segment (exponent -1) stays exact.
    x = (exponent + 1) * ratio
    if abs(x) < 1e-12:
        return p_a * f_a * ratio
    return p_a * f_a * ratio * np.expm1(x) / x


def band_noise(frequency, density, f_lo, f_hi):
    """Integrated noise, sqrt of the integral of S^2 df from f_lo to f_hi.

    The density is in V/rtHz and the result in Vrms. S^2 is taken as a power
    law between neighbouring points, which is exact for white and 1/f noise.
    """
    frequency, density = check_spectrum(frequency, density)
    if not f_lo < f_hi:
        raise NoiseError(f"band {f_lo:g} Hz to {f_hi:g} Hz must run from low to high")
    f_lo = clip_to_sweep(frequency, f_lo, "band edge")
    f_hi = clip_to_sweep(frequency, f_hi, "band edge")
    if f_lo == f_hi:
        raise NoiseError(f"band {f_lo:g} Hz to {f_hi:g} Hz is empty within the data")

    # build the band grid with interpolated edges
    inside = (frequency > f_lo) & (frequency < f_hi)
    band_frequency = np.concatenate(([f_lo], frequency[inside], [f_hi]))
    band_density = interpolate_loglog(frequency, density, band_frequency)
    power = band_density**2

    # sum the power-law segments
    total = 0.0
    for index in range(len(band_frequency) - 1):
        total += power_law_integral(band_frequency[index], band_frequency[index + 1],
                                    power[index], power[index + 1])
    return float(np.sqrt(total))
