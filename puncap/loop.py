# Loop gain by double injection

import numpy as np


class LoopError(ValueError):
    """A pair of injection runs that cannot give a loop gain or a margin."""


def loop_gain(voltage_forward, voltage_return, probe_current):
    """Combine a voltage and a current injection into the loop gain T.

    Run 1 drives the series probe source between the return node (the
    amplifier output) and the forward node with 1 V: Tv = -v_return / v_forward.
    Run 2 drives 1 A into the return node with the probe source at 0 V; the
    current that enters the forward network is i_x, the rest (1 - i_x) goes
    back into the amplifier output: Ti = (1 - i_x) / i_x.
    Middlebrook's combination gives T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    voltage_forward = np.asarray(voltage_forward, dtype=complex)
    voltage_return = np.asarray(voltage_return, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    if np.any(voltage_forward == 0) or np.any(probe_current == 0):
        raise LoopError("an injection run gave zero at the probe, so the loop gain is undefined")
    voltage_ratio = -voltage_return / voltage_forward
    current_ratio = (1 - probe_current) / probe_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain T(f).

    The crossing is the first one where |T| falls through 1, interpolated on
    log f. The phase margin is 180 degrees plus the phase of T there, with the
    phase unwrapped from the lowest frequency, where T of a negative-feedback
    loop is positive and real.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or len(frequency) < 2:
        raise LoopError("frequency and loop gain must be vectors of the same length, two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must increase from point to point")
    magnitude_db = 20 * np.log10(np.abs(gain))
    if magnitude_db[0] <= 0:
        raise LoopError(f"loop gain is {magnitude_db[0]:.2f} dB at the first point, so there is no crossing")
    if gain[0].real <= 0:
        raise LoopError("loop gain is not positive at the first point, so the loop is not negative feedback")

    # find the first fall through 0 dB
    below = np.nonzero(magnitude_db <= 0)[0]
    if len(below) == 0:
        raise LoopError("loop gain never falls to 0 dB inside the sweep")
    index = below[0]
    log_f = np.log10(frequency)
    share = magnitude_db[index - 1] / (magnitude_db[index - 1] - magnitude_db[index])
    crossing = 10 ** (log_f[index - 1] + share * (log_f[index] - log_f[index - 1]))

    # unwrap the phase and read it at the crossing
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return crossing, 180 + phase_at
