"""Read ngspice wrdata files and measure the ring tone, its tuning curve and its duty."""

from dataclasses import dataclass

import numpy as np


class WaveformError(Exception):
    pass


class TruncatedError(WaveformError):
    pass


class Columns(dict):
    """Columns by name. An unknown name raises WaveformError instead of KeyError."""

    def __missing__(self, name):
        raise WaveformError(f"no column {name!r}; the file has {', '.join(self)}")


def read_wrdata(path):
    try:
        with open(path, encoding="ascii", errors="replace") as file:
            lines = file.readlines()
    except OSError as err:
        raise WaveformError(f"cannot read {path}: {err.strerror}") from err

    names = None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue

        if names is None:
            if _is_number(fields[0]):
                raise WaveformError(f"{path}:{number}: no column names; write the file with set wr_vecnames")
            if len(set(fields)) != len(fields):
                raise WaveformError(f"{path}:{number}: repeated column names; write the file with set wr_singlescale")
            names = fields
            continue

        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None

    if names is None:
        raise WaveformError(f"{path}: empty file")
    if len(rows) < 2:
        raise WaveformError(f"{path}: too few samples ({len(rows)})")

    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise WaveformError(f"{path}: {data[row, column]} in column {names[column]}, sample {row}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        sample = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}: {names[0]} not increasing at sample {sample}")

    return Columns((name, data[:, index].copy()) for index, name in enumerate(names))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and value must be 1-D and of equal length, not {t.shape} and {v.shape}")
    if t.size < 2:
        raise WaveformError(f"too few samples ({t.size})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time not increasing")
    return t, v


def crossings(t, v, level, edge):
    t, v = _trace(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # A sample exactly at the level counts as low, so rises and falls always alternate.
    above = v > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


@dataclass
class Tone:
    status: str
    freq_hz: float
    duty: float
    cycles: int
    swing: float = 0.0


def measure_tone(t, v, level, t_start, t_stop, min_cycles=3, full_swing=None, min_swing=0.5, max_decay=0.15):
    """Frequency and duty of the tone in [t_start, t_stop].

    A stopped tone still reports in cycles the whole periods it found. A tone whose swing falls by more than
    max_decay across the window is dying, and one whose smallest cycle swings less than min_swing of
    full_swing (the supply it should reach) is too small to drive the next stage; both count as stopped.
    """
    t, v = _trace(t, v)
    if not t_start < t_stop:
        raise ValueError(f"window start {t_start:.4g} s is not before its end {t_stop:.4g} s")

    # window check
    if t[0] > t_start + (t[1] - t[0]):
        raise TruncatedError(f"data starts at {t[0]:.4g} s, after the window start {t_start:.4g} s")
    if t[-1] < t_stop - (t[-1] - t[-2]):
        raise TruncatedError(f"data ends at {t[-1]:.4g} s, before the window end {t_stop:.4g} s")

    # edges in the window
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    cycles = max(len(rises) - 1, 0)
    if cycles < min_cycles:
        return Tone("stopped", 0.0, 0.0, cycles)

    # swing of each cycle
    swings = np.array([np.ptp(v[(t >= start) & (t <= end)]) if np.any((t >= start) & (t <= end)) else 0.0
                       for start, end in zip(rises[:-1], rises[1:])])
    dying = swings[-1] < (1 - max_decay) * swings.max()
    small = full_swing is not None and swings.min() < min_swing * full_swing
    if dying or small:
        return Tone("stopped", 0.0, 0.0, cycles, float(swings.min()))

    # frequency and duty
    freq = cycles / (rises[-1] - rises[0])
    periods = np.diff(rises)
    next_fall = falls[np.searchsorted(falls, rises[:-1], side="right")]
    duty = float(np.mean((next_fall - rises[:-1]) / periods))
    return Tone("running", float(freq), duty, cycles, float(swings.mean()))


def time_average(t, v, t_start, t_stop):
    """Mean of v over [t_start, t_stop], weighted by time.

    ngspice takes short steps at every edge, so a plain mean of the samples weighs the edges' currents and
    ripple far beyond their share of the time.
    """
    t, v = _trace(t, v)
    if not t_start < t_stop:
        raise ValueError(f"window start {t_start:.4g} s is not before its end {t_stop:.4g} s")
    # as in measure_tone, a window may overhang the data by one sample step, which rounding of its ends gives
    if t_start < t[0] - (t[1] - t[0]) or t_stop > t[-1] + (t[-1] - t[-2]):
        raise TruncatedError(f"window {t_start:.4g} to {t_stop:.4g} s is outside the data, {t[0]:.4g} to {t[-1]:.4g} s")
    t_start, t_stop = max(t_start, t[0]), min(t_stop, t[-1])
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (t_stop - t_start))


def _curve(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise WaveformError("curve arrays must be 1-D and of equal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise WaveformError("NaN or infinite point on the curve")
    return arrays


def gain_ratio(x, f, f_low=1.0e9, f_high=2.0e9):
    x, f = _curve(x, f)
    order = np.argsort(x, kind="stable")
    x, f = x[order], f[order]
    if np.any(np.diff(x) == 0):
        raise WaveformError("repeated control value")

    lower = np.minimum(f[:-1], f[1:])
    upper = np.maximum(f[:-1], f[1:])
    counted = (upper >= f_low) & (lower <= f_high)
    gains = (np.diff(f) / np.diff(x))[counted]
    if gains.size < 2:
        raise WaveformError(f"{gains.size} segment(s) overlap {f_low:.4g} to {f_high:.4g} Hz, two are needed")
    if np.any(gains <= 0):
        worst = np.flatnonzero(counted)[np.argmin(gains)]
        raise WaveformError(f"gain {gains.min():.4g} Hz/V between x = {x[worst]:.4g} and {x[worst + 1]:.4g}, "
                            "the curve is flat or folds back")
    return float(gains.max() / gains.min())


def low_end(x, f, running):
    running = np.asarray(running)
    if running.dtype.kind in "US":
        running = running == "running"
    x, f, running = _curve(x, f, running)
    order = np.argsort(x, kind="stable")[::-1]
    f, running = f[order], running[order].astype(bool)

    if not f.size:
        raise WaveformError("empty curve")
    if not running[0]:
        raise WaveformError(f"the ring is stopped at the highest control value {x[order[0]]:.4g}")
    stopped = np.flatnonzero(~running)
    end = stopped[0] if stopped.size else len(f)
    return float(f[:end].min())


def duty_extremes(f, duty, f_low=1.0e9, f_high=2.0e9):
    f, duty = _curve(f, duty)
    inside = (f >= f_low) & (f <= f_high)
    if not np.any(inside):
        raise WaveformError(f"no point between {f_low:.4g} and {f_high:.4g} Hz")
    return float(duty[inside].min()), float(duty[inside].max())


@dataclass
class Jitter:
    rms_s: float
    period_s: float
    periods: int


def period_jitter(t, v, level, t_start, t_stop, degree=3, min_periods=20):
    """RMS spread of the periods between rising crossings of `level` in [t_start, t_stop].

    A polynomial in time of `degree` is fitted to the periods and taken out first, because a run that starts
    from its operating point still drifts while the ring supply settles. The spread counts the fit's degrees
    of freedom, so a white period sequence gives its own standard deviation.
    """
    t, v = _trace(t, v)
    if not t_start < t_stop:
        raise ValueError(f"window start {t_start:.4g} s is not before its end {t_stop:.4g} s")
    rises = crossings(t, v, level, "rise")
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    periods = np.diff(rises)
    if periods.size < max(min_periods, degree + 2):
        raise WaveformError(f"{periods.size} periods between {t_start:.4g} and {t_stop:.4g} s, "
                            f"{max(min_periods, degree + 2)} are needed")
    middle = (rises[:-1] + rises[1:]) / 2
    x = (middle - middle.mean()) / np.ptp(middle)
    residual = periods - np.polyval(np.polyfit(x, periods, degree), x)
    rms = float(np.sqrt(np.sum(residual ** 2) / (periods.size - degree - 1)))
    return Jitter(rms, float(np.mean(periods)), int(periods.size))


def band_density(freq, density, f_low, f_high):
    """RMS of a one-sided noise density (per root hertz) over [f_low, f_high], every decade weighted alike."""
    freq, density = _curve(freq, density)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise WaveformError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise WaveformError("negative noise density")
    inside = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"{np.count_nonzero(inside)} point(s) between {f_low:.4g} and {f_high:.4g} Hz, "
                            "two are needed")
    log_f = np.log(freq[inside])
    power = density[inside] ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(log_f)) / 2 / (log_f[-1] - log_f[0])))


def held_sigma(density, hold, f_low, f_high, points=200):
    """Standard deviation of a random value held for `hold` seconds (ngspice's trrandom) whose one-sided
    density matches `density` (per root hertz) over [f_low, f_high].

    The held sequence has the one-sided density 2 sigma^2 hold sinc^2(f hold). Its droop is averaged over
    the band as band_density weighs it, and divided out.
    """
    if not (density >= 0 and hold > 0 and 0 < f_low < f_high):
        raise ValueError(f"bad density {density!r}, hold {hold!r} or band {f_low!r} to {f_high!r}")
    freq = np.geomspace(f_low, f_high, points)
    droop = band_density(freq, np.abs(np.sinc(freq * hold)), f_low, f_high)
    return float(density / droop / np.sqrt(2 * hold))
