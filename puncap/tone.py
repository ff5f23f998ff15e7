# Tone gain and harmonic distortion

import numpy as np
from scipy.interpolate import CubicSpline

MINIMUM_PERIODS = 5
SAMPLES_PER_PERIOD = 256

# Accept window ends this close to the record ends, as a fraction of the record.
EDGE_TOLERANCE = 1e-9


class ToneError(ValueError):
    """A transient record or window that cannot give a figure."""


def harmonic_amplitudes(time, voltage, f0, t0, t1, harmonics=3):
    """Peak amplitudes of harmonics 1 to harmonics of f0 over [t0, t1].

    The analysis uses the whole periods of f0 from t0 on, resampled onto a
    uniform grid, so every harmonic falls on an exact DFT bin.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise ToneError("time and voltage must be 1-D vectors of the same length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ToneError("time or voltage holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ToneError("time must increase from point to point")
    if not (np.isfinite(f0) and f0 > 0):
        raise ToneError(f"fundamental {f0:g} Hz must be above zero")

    # check the window against the record
    if not t0 < t1:
        raise ToneError(f"window {t0:g} s to {t1:g} s must run forward in time")
    slack = EDGE_TOLERANCE * (time[-1] - time[0])
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise ToneError(f"window {t0:g} s to {t1:g} s lies outside the data ({time[0]:g} s to {time[-1]:g} s)")
    periods = int(np.floor((t1 - t0) * f0 * (1 + EDGE_TOLERANCE)))
    if periods < MINIMUM_PERIODS:
        raise ToneError(f"window holds {(t1 - t0) * f0:.3g} periods of {f0:g} Hz, "
                        f"at least {MINIMUM_PERIODS} are needed")

    # Resample with a cubic spline because linear interpolation between
    # coarse simulator steps adds harmonics of its own.
    count = periods * SAMPLES_PER_PERIOD
    sample = np.arange(count)
    grid = t0 + sample / (SAMPLES_PER_PERIOD * f0)
    uniform = CubicSpline(time, voltage)(np.clip(grid, time[0], time[-1]))

    # project onto each harmonic
    amplitudes = np.empty(harmonics)
    for harmonic in range(1, harmonics + 1):
        phasor = np.exp(-2j * np.pi * harmonic * sample / SAMPLES_PER_PERIOD)
        amplitudes[harmonic - 1] = 2 / count * abs(np.sum(uniform * phasor))
    return amplitudes


def gain_db(time, out, emf, f0, t0, t1):
    """Gain of the fundamental from the EMF to the output, in dB."""
    a1_out = harmonic_amplitudes(time, out, f0, t0, t1)[0]
    a1_emf = harmonic_amplitudes(time, emf, f0, t0, t1)[0]
    if a1_emf == 0:
        raise ToneError(f"EMF has no component at {f0:g} Hz")
    if a1_out == 0:
        raise ToneError(f"output has no component at {f0:g} Hz")
    return float(20 * np.log10(a1_out / a1_emf))


def harmonic_dbc(time, out, f0, t0, t1, harmonic):
    """A harmonic of the output relative to its fundamental, in dBc."""
    if harmonic < 2:
        raise ToneError(f"harmonic {harmonic} must be 2 or above")
    amplitudes = harmonic_amplitudes(time, out, f0, t0, t1, harmonics=harmonic)
    if amplitudes[0] == 0:
        raise ToneError(f"output has no component at {f0:g} Hz")
    if amplitudes[-1] == 0:
        raise ToneError(f"output has no component at {harmonic * f0:g} Hz")
    return float(20 * np.log10(amplitudes[-1] / amplitudes[0]))


def hd2_dbc(time, out, f0, t0, t1):
    """Second harmonic of the output relative to its fundamental, in dBc."""
    return harmonic_dbc(time, out, f0, t0, t1, 2)


def hd3_dbc(time, out, f0, t0, t1):
    """Third harmonic of the output relative to its fundamental, in dBc."""
    return harmonic_dbc(time, out, f0, t0, t1, 3)
