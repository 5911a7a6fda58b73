import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tulipring.waveform import (  # noqa: E402
    TruncatedError,
    WaveformError,
    band_density,
    crossings,
    duty_extremes,
    gain_ratio,
    held_sigma,
    low_end,
    measure_tone,
    period_jitter,
    read_wrdata,
    time_average,
)

CASES = Path(__file__).resolve().parent / "cases"
LEVEL = 0.6


def trace(name, column="v(out)"):
    columns = read_wrdata(CASES / name)
    return columns["time"], columns[column]


# reading

def test_columns_by_name():
    columns = read_wrdata(CASES / "tone.txt")
    assert list(columns) == ["time", "v(out)", "v(outb)"]
    assert len(columns["time"]) == len(columns["v(outb)"]) > 100


def test_unknown_column():
    columns = read_wrdata(CASES / "tone.txt")
    with pytest.raises(WaveformError, match="v\\(nope\\)"):
        columns["v(nope)"]


@pytest.mark.parametrize("name, message", [
    ("garbled_field.txt", "non-numeric"),
    ("garbled_nan.txt", "nan"),
    ("garbled_time.txt", "not increasing"),
    ("garbled_row.txt", "fields"),
    ("no_names.txt", "no column names"),
    ("one_sample.txt", "too few samples"),
    ("empty.txt", "empty"),
    ("missing.txt", "cannot read"),
])
def test_bad_file(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_zero_byte_file(tmp_path):
    path = tmp_path / "zero.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(path)


# crossings

def test_crossings_interpolate():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 1.0, 0.2, 0.0]
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([2.0 + 0.75 / 0.8])


def test_crossings_bad_edge():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# tone

def test_tone():
    tone = measure_tone(*trace("tone.txt"), LEVEL, 0.5e-9, 5.5e-9)
    assert tone.status == "running"
    assert tone.freq_hz == pytest.approx(1.37e9, rel=1e-6)
    assert tone.duty == pytest.approx(0.40, abs=1e-6)
    assert tone.cycles == 6


def test_doubled_period():
    fast = measure_tone(*trace("tone.txt"), LEVEL, 0.5e-9, 5.5e-9)
    slow = measure_tone(*trace("slow.txt"), LEVEL, 1.0e-9, 11.0e-9)
    assert slow.freq_hz == pytest.approx(0.685e9, rel=1e-6)
    assert slow.freq_hz == pytest.approx(fast.freq_hz / 2, rel=1e-7)
    assert slow.duty == pytest.approx(0.40, abs=1e-6)


def test_inverted_edges():
    tone = measure_tone(*trace("tone.txt", "v(outb)"), LEVEL, 0.5e-9, 5.5e-9)
    assert tone.freq_hz == pytest.approx(1.37e9, rel=1e-6)
    assert tone.duty == pytest.approx(0.60, abs=1e-6)


def test_too_few_cycles():
    tone = measure_tone(*trace("tone.txt"), LEVEL, 0.5e-9, 5.5e-9, min_cycles=7)
    assert (tone.status, tone.freq_hz, tone.duty, tone.cycles) == ("stopped", 0.0, 0.0, 6)


def test_window_slack():
    t, v = trace("tone.txt")
    tone = measure_tone(t, v, LEVEL, t[0] - 0.5 * (t[1] - t[0]), t[-1] + 0.5 * (t[-1] - t[-2]))
    assert tone.status == "running"


# truncated or stopped

def test_truncated_end():
    with pytest.raises(TruncatedError, match="data ends at 2.99.*e-09 s, before the window end 5.5e-09 s"):
        measure_tone(*trace("truncated.txt"), LEVEL, 0.5e-9, 5.5e-9)


def test_truncated_start():
    with pytest.raises(TruncatedError, match="data starts at 0 s, after the window start -1e-10 s"):
        measure_tone(*trace("tone.txt"), LEVEL, -0.1e-9, 5.5e-9)


def test_stopped():
    tone = measure_tone(*trace("stuck.txt"), LEVEL, 0.2e-9, 1.8e-9)
    assert (tone.status, tone.freq_hz, tone.duty, tone.cycles) == ("stopped", 0.0, 0.0, 0)


def test_dying():
    # crosses the level on every cycle, but the swing falls by 90 % across the window
    tone = measure_tone(*trace("dying.txt"), LEVEL, 0.5e-9, 5.5e-9)
    assert (tone.status, tone.freq_hz, tone.cycles) == ("stopped", 0.0, 6)


def test_small_swing():
    t, v = trace("small.txt")
    assert measure_tone(t, v, LEVEL, 0.5e-9, 5.5e-9, full_swing=1.2).status == "stopped"
    # the same tone judged without a supply, or against a smaller one, runs at its own frequency
    tone = measure_tone(t, v, LEVEL, 0.5e-9, 5.5e-9)
    assert tone.status == "running"
    assert tone.freq_hz == pytest.approx(1.37e9, rel=1e-4)
    assert tone.swing == pytest.approx(0.24, rel=0.01)
    assert measure_tone(t, v, LEVEL, 0.5e-9, 5.5e-9, full_swing=0.4).status == "running"


def test_full_swing_runs():
    tone = measure_tone(*trace("tone.txt"), LEVEL, 0.5e-9, 5.5e-9, full_swing=1.2)
    assert tone.status == "running"
    assert tone.swing == pytest.approx(1.2, rel=1e-6)


def test_stopped_but_truncated():
    with pytest.raises(TruncatedError):
        measure_tone(*trace("stuck.txt"), LEVEL, 0.2e-9, 3.0e-9)


# tuning curve

STEEP_FIRST = ([0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4], [0.1e9, 0.9e9, 1.5e9, 1.7e9, 1.8e9, 2.1e9, 2.15e9])
STEEP_LAST = ([0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4], [0.1e9, 0.9e9, 1.0e9, 1.1e9, 1.3e9, 1.9e9, 2.3e9])


@pytest.mark.parametrize("x, f", [STEEP_FIRST, STEEP_LAST])
def test_gain_ratio(x, f):
    # Both curves span 0.5 to 3 GHz/V inside the band. The 4 GHz/V segment below it and, in the first curve,
    # the 0.25 GHz/V segment above it must be ignored.
    assert gain_ratio(x, f) == pytest.approx(6.0, rel=1e-9)
    assert gain_ratio(x[::-1], f[::-1]) == pytest.approx(6.0, rel=1e-9)
    order = [3, 0, 5, 1, 6, 4, 2]
    assert gain_ratio(np.take(x, order), np.take(f, order)) == pytest.approx(6.0, rel=1e-9)


def test_gain_ratio_folds_back():
    with pytest.raises(WaveformError, match="folds back"):
        gain_ratio([0.4, 0.6, 0.8, 1.0], [1.1e9, 1.5e9, 1.4e9, 1.9e9])


def test_gain_ratio_one_segment():
    with pytest.raises(WaveformError, match="two are needed"):
        gain_ratio([0.4, 0.6, 0.8], [0.5e9, 0.8e9, 1.2e9])


LOW_END_X = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
LOW_END_F = [0.3e9, 0.0, 0.95e9, 0.9e9, 1.2e9, 1.5e9]
LOW_END_RUNNING = [True, False, True, True, True, True]


def test_low_end():
    # The spurious 0.3 GHz point below the stopped one is not part of the curve.
    assert low_end(LOW_END_X, LOW_END_F, LOW_END_RUNNING) == 0.9e9
    assert low_end(LOW_END_X[::-1], LOW_END_F[::-1], LOW_END_RUNNING[::-1]) == 0.9e9


def test_low_end_status_strings():
    status = ["running" if running else "stopped" for running in LOW_END_RUNNING]
    assert low_end(LOW_END_X, LOW_END_F, status) == 0.9e9


def test_low_end_all_running():
    assert low_end([0.4, 0.8], [0.7e9, 1.4e9], [True, True]) == 0.7e9


def test_low_end_top_stopped():
    with pytest.raises(WaveformError, match="stopped"):
        low_end([0.4, 0.8], [0.7e9, 0.0], [True, False])


def test_duty_extremes():
    f = [0.9e9, 1.2e9, 1.5e9, 1.8e9, 2.5e9]
    duty = [0.30, 0.45, 0.50, 0.55, 0.70]
    assert duty_extremes(f, duty) == (0.45, 0.55)
    assert duty_extremes(f[::-1], duty[::-1]) == (0.45, 0.55)


def test_duty_extremes_none_in_band():
    with pytest.raises(WaveformError, match="no point"):
        duty_extremes([0.5e9, 2.5e9], [0.5, 0.5])


# time-weighted mean


def pulse_train(dense_high):
    """A 1 ns pulse train, 10 ps edges and 0.25 mean, with 40 extra samples in each high or each low part."""
    corners, extra = [], []
    for period in range(10):
        corners += [period, period + 0.01, period + 0.25, period + 0.26]
        extra += list(np.linspace(period + 0.01, period + 0.25, 42)[1:-1] if dense_high
                      else np.linspace(period + 0.26, period + 1, 42)[1:-1])
    corners = np.array(corners + [10.0])
    levels = np.tile([0.0, 1.0, 1.0, 0.0], 10).tolist() + [0.0]
    t = np.sort(np.concatenate((corners, extra)))
    return t * 1e-9, np.interp(t, corners, levels)


@pytest.mark.parametrize("dense_high", [True, False])
def test_time_average_ignores_sample_density(dense_high):
    t, v = pulse_train(dense_high)
    assert time_average(t, v, 0.0, 10e-9) == pytest.approx(0.25, rel=1e-9)
    plain = float(np.mean(v))
    assert (plain > 0.7) if dense_high else (plain < 0.05)


def test_time_average_ramp_and_window_ends():
    t = np.array([0.0, 1.0, 4.0, 10.0])
    # v = 2 t, so the mean over [2, 6] is 8, with both ends between samples
    assert time_average(t, 2 * t, 2.0, 6.0) == pytest.approx(8.0)


def test_time_average_window_outside_data():
    t = np.linspace(0, 1e-9, 11)
    # an overhang of under one step is rounding, and the window ends at the data's end
    assert time_average(t, t, 0.5e-9, 1.05e-9) == pytest.approx(0.75e-9)
    with pytest.raises(TruncatedError):
        time_average(t, t, 0.5e-9, 1.15e-9)
    with pytest.raises(TruncatedError):
        time_average(t, t, -0.15e-9, 0.5e-9)
    with pytest.raises(ValueError):
        time_average(t, t, 0.8e-9, 0.2e-9)


def test_time_average_garbled():
    t = np.linspace(0, 1e-9, 11)
    v = np.ones(11)
    v[3] = np.nan
    with pytest.raises(WaveformError):
        time_average(t, v, 0.0, 1e-9)


# period jitter


def jittered_ring(spread, drift=0.0, count=300, period=666e-12, seed=3):
    """A sine whose periods carry white Gaussian jitter of `spread` seconds and a slow exponential drift."""
    rng = np.random.default_rng(seed)
    periods = period * (1 + drift * np.exp(-np.arange(count) / 60)) + spread * rng.standard_normal(count)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    t = np.linspace(0, edges[-1], 40 * count)
    phase = np.interp(t, edges, np.arange(count + 1))
    return t, 0.5 + 0.4 * np.sin(2 * np.pi * phase), periods


def test_period_jitter_known_spread():
    t, v, periods = jittered_ring(300e-15)
    jitter = period_jitter(t, v, 0.5, 0.0, t[-1])
    assert jitter.periods == 299
    assert jitter.period_s == pytest.approx(666e-12, rel=1e-3)
    # 299 draws of a 300 fs spread: within 15 % of it, and close to the draws' own deviation
    assert jitter.rms_s == pytest.approx(300e-15, rel=0.15)
    assert jitter.rms_s == pytest.approx(np.std(periods[1:]), rel=0.05)


def test_period_jitter_removes_drift():
    t, v, _ = jittered_ring(150e-15, drift=0.01)
    assert np.std(np.diff(crossings(t, v, 0.5, "rise"))) > 1e-12
    assert period_jitter(t, v, 0.5, 0.0, t[-1]).rms_s == pytest.approx(150e-15, rel=0.15)


def test_period_jitter_quiet():
    t, v, _ = jittered_ring(0.0)
    assert period_jitter(t, v, 0.5, 0.0, t[-1]).rms_s < 1e-15


def test_period_jitter_too_few_periods():
    t, v, _ = jittered_ring(300e-15, count=30)
    with pytest.raises(WaveformError, match="periods"):
        period_jitter(t, v, 0.5, 0.0, t[-1], min_periods=200)
    with pytest.raises(WaveformError, match="periods"):
        period_jitter(t, v, 2.0, 0.0, t[-1])


def test_period_jitter_garbled():
    t, v, _ = jittered_ring(300e-15, count=50)
    v[100] = np.nan
    with pytest.raises(WaveformError):
        period_jitter(t, v, 0.5, 0.0, t[-1])
    with pytest.raises(WaveformError):
        period_jitter(t[:-1], v, 0.5, 0.0, t[-1])


# noise densities and held random sources

def test_band_density():
    freq = np.geomspace(1e6, 1e11, 101)
    # 2 below 1 GHz and 4 above: power weighted per decade over 0.1 to 10 GHz
    density = np.where(freq < 1e9, 2.0, 4.0)
    assert band_density(freq, density, 1e8, 1e10) == pytest.approx(np.sqrt(10.0), rel=0.03)
    assert band_density(freq, np.full(101, 3e-12), 1e8, 1e10) == pytest.approx(3e-12, rel=1e-9)


def test_band_density_bad_input():
    freq = np.geomspace(1e6, 1e11, 11)
    with pytest.raises(WaveformError, match="point"):
        band_density(freq, np.ones(11), 2e7, 3e7)
    with pytest.raises(WaveformError):
        band_density(freq[::-1], np.ones(11), 1e8, 1e10)
    with pytest.raises(WaveformError):
        band_density(freq, -np.ones(11), 1e8, 1e10)
    garbled = np.ones(11)
    garbled[4] = np.nan
    with pytest.raises(WaveformError):
        band_density(freq, garbled, 1e8, 1e10)


def test_held_sigma_matches_spectrum():
    hold, density = 20e-12, 2e-12
    sigma = held_sigma(density, hold, 1.5e8, 1.5e10)
    # the held values' one-sided density, averaged over many records, against the one asked for
    rng = np.random.default_rng(5)
    oversample, length, records = 8, 4096, 64
    step = hold / oversample
    spectrum = np.zeros(length // 2 + 1)
    for _ in range(records):
        values = np.repeat(sigma * rng.standard_normal(length // oversample), oversample)
        spectrum += 2 * step / length * np.abs(np.fft.rfft(values)) ** 2 / records
    freq = np.fft.rfftfreq(length, step)
    inside = (freq >= 1.5e8) & (freq <= 1.5e10)
    measured = np.sqrt(np.mean(spectrum[inside]))
    assert measured == pytest.approx(density, rel=0.1)
    # the droop correction is a few per cent at this hold, no more
    assert sigma * np.sqrt(2 * hold) == pytest.approx(density, rel=0.08)


def test_held_sigma_bad_input():
    with pytest.raises(ValueError):
        held_sigma(2e-12, 0.0, 1e8, 1e10)
    with pytest.raises(ValueError):
        held_sigma(float("nan"), 20e-12, 1e8, 1e10)
    with pytest.raises(ValueError):
        held_sigma(2e-12, 20e-12, 1e10, 1e8)
