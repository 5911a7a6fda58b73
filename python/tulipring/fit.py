"""Measurements and fits behind the VCO model: cycle-by-cycle frequency, tone fits, the regulator's curve and
pole, the pushing filter and the spur at the clock."""

import math

import numpy as np

from .waveform import WaveformError, _curve, _trace, crossings


def cycle_frequency(t, v, level, t_start=None, t_stop=None):
    """Frequency of every cycle between rising crossings of `level`, at the middle of each cycle."""
    t, v = _trace(t, v)
    rises = crossings(t, v, level, "rise")
    if t_start is not None:
        rises = rises[rises >= t_start]
    if t_stop is not None:
        rises = rises[rises <= t_stop]
    if rises.size < 3:
        raise WaveformError(f"{rises.size} rising crossings of {level:.4g}, three are needed")
    periods = np.diff(rises)
    return (rises[:-1] + rises[1:]) / 2, 1 / periods


def tone(t, y, freq_hz, trend=2):
    """Complex amplitude of the tone at freq_hz in y(t), as y = Re(A exp(j w t)) plus a polynomial trend.

    The trend (of the given degree) takes up slow settling, so that it does not leak into the tone. At least
    two whole periods of the tone are needed.
    """
    t, y = _curve(t, y)
    if t.size < 2 * trend + 6:
        raise WaveformError(f"{t.size} samples are too few for a tone fit")
    if freq_hz <= 0 or (t[-1] - t[0]) * freq_hz < 2:
        raise WaveformError(f"the record spans {(t[-1] - t[0]) * freq_hz:.2f} periods of the tone, two are needed")
    omega = 2 * math.pi * freq_hz
    centre = (t - t.mean()) / (t[-1] - t[0])
    columns = [np.cos(omega * t), np.sin(omega * t)] + [centre ** power for power in range(trend + 1)]
    solution, *_ = np.linalg.lstsq(np.vstack(columns).T, y, rcond=None)
    return complex(solution[0], -solution[1])


def tone_difference(middles, freqs, twin_middles, twin_freqs, freq_hz):
    """Complex amplitude of the tone at freq_hz in the cycle frequencies of a run, less those of its twin
    without the tone (interpolated onto the run's cycles), so that settling common to both cancels."""
    middles, freqs = _curve(middles, freqs)
    twin_middles, twin_freqs = _curve(twin_middles, twin_freqs)
    if twin_middles.size < 2 or twin_middles[0] > middles[0] or twin_middles[-1] < middles[-1]:
        raise WaveformError("the twin run does not span the run's window")
    return tone(middles, freqs - np.interp(middles, twin_middles, twin_freqs), freq_hz, trend=1)


def pushing_filter(static, high, freq_hz):
    """Pole and high-frequency gain of H(s) = static + (high_gain - static) * s tau / (1 + s tau) through a
    complex pushing `high` at freq_hz (both in Hz/V): returns (high_gain, tau, exact).

    Such a first-order section reaches `high` only when high - static lies in the first or third quadrant.
    Outside them the nearest section is taken (the one with the same magnitude of high - static and the
    nearest phase), and `exact` says so.
    """
    if not all(math.isfinite(value) for value in (static, high.real, high.imag, freq_hz)) or freq_hz <= 0:
        raise WaveformError("pushing fit needs finite gains and a positive frequency")
    rest = complex(high) - static
    if abs(rest) == 0:
        return static, 1 / (2 * math.pi * freq_hz), True
    angle = math.atan2(rest.imag, rest.real)
    # the section's high-pass part has a phase of atan(1 / (w tau)), between 0 and 90 degrees, or 180 more
    sign = 1.0 if math.cos(angle) + math.sin(angle) >= 0 else -1.0
    phase = math.atan2(sign * rest.imag, sign * rest.real)
    exact = 0 < phase < math.pi / 2
    phase = min(max(phase, math.radians(1)), math.radians(89))
    wtau = 1 / math.tan(phase)
    # |rest| = |c| * wtau / sqrt(1 + wtau^2)
    gain = sign * abs(rest) * math.sqrt(1 + wtau ** 2) / wtau
    return static + gain, wtau / (2 * math.pi * freq_hz), exact


def pushing_response(static, high_gain, tau, freq_hz):
    """The section of pushing_filter at freq_hz."""
    s = 2j * math.pi * freq_hz * tau
    return static + (high_gain - static) * s / (1 + s)


def time_constant(t, y, t_step):
    """Single-pole time constant of a step response: the area between the response and its final value over
    the step (the first moment of its impulse response). The last fifth of the record is taken as final."""
    t, y = _curve(t, y)
    before = t < t_step
    after = t >= t_step
    if before.sum() < 2 or after.sum() < 10:
        raise WaveformError("the record needs samples before and after the step")
    initial = float(np.mean(y[before]))
    settled = t >= t[-1] - (t[-1] - t_step) / 5
    final = float(np.mean(y[settled]))
    size = final - initial
    if abs(size) <= max(4 * float(np.std(y[before])), 1e-9 * max(abs(initial), 1.0)):
        raise WaveformError("no step in the response")
    remaining = (final - y[after]) / size
    times = t[after]
    area = float(np.sum((remaining[1:] + remaining[:-1]) / 2 * np.diff(times)))
    area += float(remaining[0]) * (times[0] - t_step)
    return area, initial, final


def soft_clamp(target, clamp, knee):
    """Smooth minimum of target and clamp, knee wide (the model's regulator clamp)."""
    z = (np.asarray(target, dtype=float) - clamp) / knee
    return clamp - knee * np.logaddexp(0.0, -z)


def regulator_curve(vctrl, vring, center):
    """Fit vring = soft_clamp(vctrl + offset + slope dv + curve dv^2, clamp, knee), dv = vctrl - center.

    The clamp and knee are found on a grid, the three coefficients by least squares on the target that the
    clamp inverts to. Returns a dict of the five and the largest residual (V).
    """
    vctrl, vring = _curve(vctrl, vring)
    if vctrl.size < 6:
        raise WaveformError(f"{vctrl.size} points are too few for the regulator's curve")
    dv = vctrl - center
    basis = np.vstack([np.ones_like(dv), dv, dv ** 2]).T

    def trial(clamp, knee):
        gap = (clamp - vring) / knee
        if np.any(gap <= 0):
            return None
        # inverse of the soft clamp, log(expm1(gap)) written so that it holds far below the clamp too
        target = clamp - knee * (gap + np.log(-np.expm1(-gap)))
        coefficients, *_ = np.linalg.lstsq(basis, target - vctrl, rcond=None)
        fitted = soft_clamp(vctrl + basis @ coefficients, clamp, knee)
        error = float(np.max(np.abs(fitted - vring)))
        return (error, clamp, knee, coefficients) if math.isfinite(error) else None

    def search(clamps, knees, best):
        for clamp in clamps:
            for knee in knees:
                result = trial(clamp, knee)
                if result and (best is None or result[0] < best[0]):
                    best = result
        return best

    # coarse grid, then a fine one around its best
    top = float(vring.max())
    best = search(top + np.arange(0.0, 0.1, 1e-3), np.geomspace(1e-3, 0.2, 60), None)
    if best is None:
        raise WaveformError("no clamp level fits the regulator's curve")
    best = search(best[1] + np.arange(-1e-3, 1.001e-3, 5e-5), best[2] * np.geomspace(0.9, 1.1, 21), best)
    error, clamp, knee, (offset, slope, curve) = best
    return dict(offset=float(offset), slope=float(slope), curve=float(curve), clamp=float(clamp),
                knee=float(knee), error=error)


def regulator(parameters, vctrl, center, lift=0.0):
    """The fitted curve of regulator_curve, with `lift` added ahead of the clamp."""
    dv = np.asarray(vctrl, dtype=float) - center
    target = vctrl + parameters["offset"] + parameters["slope"] * dv + parameters["curve"] * dv ** 2 + lift
    return soft_clamp(target, parameters["clamp"], parameters["knee"])


def ring_curve(vring, freq, center, degree=4):
    """Polynomial coefficients (constant first) of freq against vring - center, fitted for relative error.
    Returns the coefficients and the largest relative residual."""
    vring, freq = _curve(vring, freq)
    if vring.size < degree + 2:
        raise WaveformError(f"{vring.size} running points are too few for a degree-{degree} fit")
    if np.any(freq <= 0):
        raise WaveformError("the ring's curve has a point that does not run")
    x = vring - center
    basis = np.vstack([x ** power for power in range(degree + 1)]).T
    coefficients, *_ = np.linalg.lstsq(basis / freq[:, None], np.ones_like(freq), rcond=None)
    error = float(np.max(np.abs(basis @ coefficients / freq - 1)))
    return [float(value) for value in coefficients], error


def binned(x, y, width):
    """Means of x and y over bins of x, `width` wide, in increasing x; empty bins are left out."""
    x, y = _curve(x, y)
    if not x.size:
        raise WaveformError("nothing to bin")
    if not width > 0:
        raise ValueError("the bin width must be positive")
    index = np.floor((x - x.min()) / width).astype(int)
    used = np.unique(index)
    return (np.array([x[index == number].mean() for number in used]),
            np.array([y[index == number].mean() for number in used]))


def polynomial(coefficients, x):
    return sum(value * np.asarray(x, dtype=float) ** power for power, value in enumerate(coefficients))


def spur_dbc(t, v, carrier_hz, offset_hz, sample=None):
    """Larger of the two sidebands at carrier +- offset against the carrier, in dBc, from a Blackman-Harris
    spectrum of v(t) resampled on a uniform grid. Power is summed over each peak's main lobe, so that a
    carrier between bins reads the same."""
    t, v = _trace(t, v)
    if not 0 < offset_hz < carrier_hz:
        raise WaveformError("the offset must lie between zero and the carrier")
    span = t[-1] - t[0]
    lobe = 4
    if span * offset_hz < 2 * lobe + 2:
        raise WaveformError(f"a {span * 1e9:.1f} ns record does not resolve {offset_hz / 1e6:.3g} MHz")
    sample = sample or 1 / (20 * carrier_hz)
    grid = np.arange(t[0], t[-1], sample)
    values = np.interp(grid, t, v)
    values = values - values.mean()
    n = np.arange(grid.size)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / grid.size) + 0.14128 * np.cos(4 * np.pi * n / grid.size)
              - 0.01168 * np.cos(6 * np.pi * n / grid.size))
    power = np.abs(np.fft.rfft(values * window)) ** 2
    bin_hz = 1 / (grid.size * sample)

    def lobe_power(freq):
        centre = int(round(freq / bin_hz))
        low, high = max(centre - lobe, 0), min(centre + lobe + 1, power.size)
        return float(power[low:high].sum()), centre

    # the carrier is the largest peak within 10 % of its expected frequency
    near = np.flatnonzero(np.abs(np.arange(power.size) * bin_hz - carrier_hz) <= 0.1 * carrier_hz)
    if not near.size:
        raise WaveformError(f"the spectrum does not reach {carrier_hz / 1e9:.3g} GHz")
    peak = near[np.argmax(power[near])] * bin_hz
    carrier, _ = lobe_power(peak)
    if carrier <= 0:
        raise WaveformError("no carrier in the spectrum")
    sidebands = [lobe_power(peak + sign * offset_hz)[0] for sign in (-1, 1)]
    return 10 * math.log10(max(max(sidebands), 1e-300) / carrier), float(peak)
