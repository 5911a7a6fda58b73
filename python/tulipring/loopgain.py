"""Loop gain from a double injection at one break point, and its phase margin."""

import math

import numpy as np

from .waveform import WaveformError


def double_injection(v_load, v_drive, i_source_v, i_source_i, injected=1.0):
    """Loop gain T from two AC runs at the break (Middlebrook's double injection).

    Run 1 drives the series source `vbreak load drive` with AC 1: v_load and v_drive are the node voltages there.
    Run 2 drives the shunt source `ibreak 0 drive` with AC `injected`: i_source_v and i_source_i are i(vbreak)
    in runs 1 and 2 (ngspice's sign: into the + node, here the load side). i_source_v is not needed by the
    formula and is accepted so that a caller passes both runs alike.
    """
    v_load, v_drive, i_source_i = (np.asarray(a, dtype=complex) for a in (v_load, v_drive, i_source_i))
    tv = -v_drive / v_load
    into_load = -i_source_i
    from_driver = into_load - injected
    ti = -from_driver / into_load
    return (tv * ti - 1) / (tv + ti + 2)


def margin(freq, gain):
    """(crossover in Hz, phase margin in degrees) at the last fall of |T| through 1."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise WaveformError("frequency and gain must be 1-D, of equal length and at least three points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise WaveformError("NaN or infinite point in the loop gain")
    if np.any(np.diff(freq) <= 0):
        raise WaveformError("frequency not increasing")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise WaveformError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz, no crossover to find")
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if not falls.size:
        raise WaveformError(f"loop gain stays above 1 up to {freq[-1]:.3g} Hz")
    index = falls[-1]

    # interpolate on log frequency and log magnitude
    phase = np.unwrap(np.angle(gain))
    if phase[0] > np.pi:
        phase -= 2 * np.pi
    x0, x1 = np.log10(freq[index]), np.log10(freq[index + 1])
    y0, y1 = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    share = y0 / (y0 - y1)
    crossover = 10 ** (x0 + share * (x1 - x0))
    angle = phase[index] + share * (phase[index + 1] - phase[index])
    return float(crossover), float(180.0 + np.degrees(angle))


def worst(margins):
    """The smallest phase margin of (label, crossover, margin) rows, with its row."""
    if not margins:
        raise WaveformError("no loop was measured")
    return min(margins, key=lambda row: row[2])


def margin_from_overshoot(overshoot):
    """Phase margin of a two-pole loop whose closed-loop step overshoots by `overshoot` (a fraction)."""
    if overshoot <= 0:
        zeta = 1.0
    else:
        log = math.log(overshoot)
        zeta = min(1.0, -log / math.sqrt(math.pi ** 2 + log ** 2))
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
