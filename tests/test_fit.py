import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tulipring.fit import (  # noqa: E402
    cycle_frequency,
    polynomial,
    pushing_filter,
    pushing_response,
    regulator,
    regulator_curve,
    ring_curve,
    soft_clamp,
    spur_dbc,
    time_constant,
    tone,
    tone_difference,
    binned,
)
from tulipring.waveform import WaveformError  # noqa: E402

CARRIER = 1.5e9
OFFSET = 50e6


def fm_clock(deviation, span=400e-9, carrier=CARRIER, sample=5e-12, phase_deg=0.0):
    """A clock like the model's whose frequency is carrier + deviation * cos(w t + phase)."""
    t = np.arange(0, span, sample)
    omega = 2 * math.pi * OFFSET
    shift = math.radians(phase_deg)
    cycles = carrier * t + deviation / omega * (np.sin(omega * t + shift) - math.sin(shift))
    return t, 0.6 * (1 + np.tanh(4 * np.sin(2 * math.pi * cycles)))


def bessel(order, beta):
    """J_n(beta) from its integral, for the sideband ratio of a pure FM tone."""
    theta = np.linspace(0, math.pi, 20001)
    values = np.cos(order * theta - beta * np.sin(theta))
    return float(np.sum((values[1:] + values[:-1]) / 2) * (theta[1] - theta[0]) / math.pi)


# cycle-by-cycle frequency

def test_cycle_frequency_of_a_steady_clock():
    t, v = fm_clock(0.0, span=20e-9)
    middles, freqs = cycle_frequency(t, v, 0.6)
    assert freqs.size == pytest.approx(29, abs=1)
    assert np.allclose(freqs, CARRIER, rtol=1e-4)
    assert np.allclose(np.diff(middles), 1 / CARRIER, rtol=1e-3)


def test_cycle_frequency_of_a_doubled_period():
    t, v = fm_clock(0.0, span=20e-9, carrier=CARRIER / 2)
    _, freqs = cycle_frequency(t, v, 0.6)
    assert np.allclose(freqs, CARRIER / 2, rtol=1e-4)


def test_cycle_frequency_follows_the_tone_with_its_sign():
    for deviation in (20e6, -20e6):
        t, v = fm_clock(deviation)
        middles, freqs = cycle_frequency(t, v, 0.6, 40e-9, 360e-9)
        amplitude = tone(middles, freqs, OFFSET)
        # the cycle average shortens the tone by sinc(fm / fc), 0.1 % here
        assert abs(amplitude) == pytest.approx(abs(deviation), rel=0.01)
        assert amplitude.real == pytest.approx(deviation, rel=0.01)


def test_cycle_frequency_window():
    t, v = fm_clock(0.0, span=20e-9)
    middles, _ = cycle_frequency(t, v, 0.6, 5e-9, 10e-9)
    assert middles.min() >= 5e-9 and middles.max() <= 10e-9


def test_cycle_frequency_needs_cycles():
    t, v = fm_clock(0.0, span=1.2e-9)
    with pytest.raises(WaveformError, match="rising crossings"):
        cycle_frequency(t, v, 0.6)
    t, v = fm_clock(0.0, span=20e-9)
    with pytest.raises(WaveformError, match="rising crossings"):
        cycle_frequency(t, v, 1.5)


def test_cycle_frequency_garbled():
    t, v = fm_clock(0.0, span=20e-9)
    v[100] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        cycle_frequency(t, v, 0.6)
    t[200] = t[199]
    with pytest.raises(WaveformError):
        cycle_frequency(t, np.nan_to_num(v), 0.6)


# tone fit

def test_tone_with_trend():
    t = np.linspace(0, 80e-9, 4001)
    amplitude = 3e6 * cmath.exp(1j * math.radians(-60))
    y = 1.5e9 + 2e14 * t - 1e22 * t ** 2 + (amplitude * np.exp(2j * math.pi * OFFSET * t)).real
    found = tone(t, y, OFFSET)
    assert abs(found - amplitude) < 0.005 * abs(amplitude)


def test_tone_too_short():
    t = np.linspace(0, 30e-9, 301)
    with pytest.raises(WaveformError, match="periods"):
        tone(t, np.sin(2 * math.pi * OFFSET * t), OFFSET)


def test_tone_garbled():
    t = np.linspace(0, 80e-9, 801)
    y = np.sin(2 * math.pi * OFFSET * t)
    y[5] = np.inf
    with pytest.raises(WaveformError, match="NaN or infinite"):
        tone(t, y, OFFSET)


def test_tone_difference_cancels_settling():
    # a settling tail that rings, many times the tone, as after the ring's start, is common to both runs
    amplitude = 1.2e6 * cmath.exp(1j * math.radians(25))
    middles = np.arange(40e-9, 100e-9, 0.66e-9)
    twin_middles = np.arange(38e-9, 102e-9, 0.67e-9)
    settling = lambda t: 1.52e9 - 25e6 * np.exp(-t / 20e-9) * (1 + np.cos(2 * math.pi * 40e6 * t))
    freqs = settling(middles) + (amplitude * np.exp(2j * math.pi * OFFSET * middles)).real
    found = tone_difference(middles, freqs, twin_middles, settling(twin_middles), OFFSET)
    assert abs(found - amplitude) < 0.01 * abs(amplitude)
    # the same record without its twin is far off
    assert abs(tone(middles, freqs, OFFSET, trend=1) - amplitude) > 0.1 * abs(amplitude)


def test_tone_difference_needs_a_spanning_twin():
    middles = np.arange(40e-9, 100e-9, 0.66e-9)
    with pytest.raises(WaveformError, match="twin"):
        tone_difference(middles, np.ones_like(middles), middles[5:], np.ones(middles.size - 5), OFFSET)


# pushing filter

@pytest.mark.parametrize("static, high, tau", [
    (2e6, 20e6, 3e-9),
    (-4e6, 10e6, 8e-9),
    (5e6, -30e6, 1e-9),
    (0.0, 12e6, 20e-9),
])
def test_pushing_filter_round_trip(static, high, tau):
    response = pushing_response(static, high, tau, OFFSET)
    found_high, found_tau, exact = pushing_filter(static, response, OFFSET)
    assert exact
    assert found_high == pytest.approx(high, rel=1e-6)
    assert found_tau == pytest.approx(tau, rel=1e-6)


def test_pushing_filter_out_of_reach():
    # a lag of 120 degrees past the static value cannot come from one pole and one zero
    static = 1e6
    high = static + 10e6 * cmath.exp(1j * math.radians(120))
    found_high, found_tau, exact = pushing_filter(static, high, OFFSET)
    assert not exact
    assert abs(pushing_response(static, found_high, found_tau, OFFSET) - static) == pytest.approx(10e6, rel=1e-6)


def test_pushing_filter_garbled():
    with pytest.raises(WaveformError):
        pushing_filter(float("nan"), 1e6 + 1e6j, OFFSET)
    with pytest.raises(WaveformError):
        pushing_filter(1e6, 1e6 + 1e6j, 0.0)


# regulator step

@pytest.mark.parametrize("size", [0.01, -0.01])
def test_time_constant(size):
    t = np.linspace(0, 100e-9, 2001)
    y = 0.85 + size * np.where(t >= 30e-9, 1 - np.exp(-(t - 30e-9) / 6e-9), 0.0)
    tau, initial, final = time_constant(t, y, 30e-9)
    assert tau == pytest.approx(6e-9, rel=0.02)
    assert initial == pytest.approx(0.85)
    assert final == pytest.approx(0.85 + size, rel=1e-4)


def test_time_constant_without_a_step():
    t = np.linspace(0, 100e-9, 2001)
    with pytest.raises(WaveformError, match="no step"):
        time_constant(t, np.full_like(t, 0.85), 30e-9)
    with pytest.raises(WaveformError, match="before and after"):
        time_constant(t, np.full_like(t, 0.85), 0.0)


# regulator and ring curves

def test_regulator_curve_recovers_its_parameters():
    vctrl = np.arange(0.4, 1.3001, 0.01)
    truth = dict(offset=-0.011, slope=-0.002, curve=0.012, clamp=1.215, knee=0.06)
    found = regulator_curve(vctrl, regulator(truth, vctrl, 0.85), 0.85)
    assert found["error"] < 2e-4
    assert found["clamp"] == pytest.approx(1.215, abs=0.003)
    assert found["offset"] == pytest.approx(-0.011, abs=1e-3)


def test_soft_clamp_limits():
    assert soft_clamp(0.5, 1.2, 0.01) == pytest.approx(0.5)
    assert soft_clamp(2.0, 1.2, 0.01) == pytest.approx(1.2)
    assert soft_clamp(1.2, 1.2, 0.01) == pytest.approx(1.2 - 0.01 * math.log(2))


def test_regulator_curve_too_few_points():
    with pytest.raises(WaveformError, match="too few"):
        regulator_curve([0.4, 0.5, 0.6], [0.39, 0.49, 0.59], 0.85)


def test_ring_curve():
    vring = np.arange(0.66, 1.30, 0.02)
    truth = [1.9e9, 7.2e9, 2.0e9, -1.5e9, 0.4e9]
    coefficients, error = ring_curve(vring, polynomial(truth, vring - 0.9), 0.9)
    assert error < 1e-9
    assert coefficients[1] == pytest.approx(7.2e9, rel=1e-6)


def test_ring_curve_rejects_a_stopped_point():
    vring = np.arange(0.66, 1.30, 0.02)
    freq = polynomial([1.9e9, 7.2e9], vring - 0.9)
    freq[3] = 0.0
    with pytest.raises(WaveformError, match="does not run"):
        ring_curve(vring, freq, 0.9)


def test_binned():
    x = np.array([0.805, 0.501, 0.509, 0.512, 0.70])
    y = np.array([5.0, 1.0, 3.0, 7.0, 4.0])
    centres, means = binned(x, y, 0.01)
    assert np.allclose(centres, [0.505, 0.512, 0.70, 0.805])
    assert np.allclose(means, [2.0, 7.0, 4.0, 5.0])


def test_binned_garbled():
    with pytest.raises(WaveformError):
        binned([0.5, np.nan], [1.0, 2.0], 0.01)
    with pytest.raises(WaveformError):
        binned([], [], 0.01)


# spur

@pytest.mark.parametrize("deviation", [1e6, 2e6, 4e6])
def test_spur_of_a_known_fm_tone(deviation):
    beta = deviation / OFFSET
    expected = 20 * math.log10(bessel(1, beta) / bessel(0, beta))
    t, v = fm_clock(deviation)
    spur, peak = spur_dbc(t, v, CARRIER, OFFSET)
    assert spur == pytest.approx(expected, abs=0.3)
    assert peak == pytest.approx(CARRIER, rel=0.005)


def test_spur_with_the_carrier_between_bins():
    beta = 1e6 / OFFSET
    expected = 20 * math.log10(bessel(1, beta) / bessel(0, beta))
    t, v = fm_clock(1e6, carrier=1.5013e9, phase_deg=37)
    spur, _ = spur_dbc(t, v, 1.5e9, OFFSET)
    assert spur == pytest.approx(expected, abs=0.3)


def test_spur_of_a_clean_clock_is_far_down():
    t, v = fm_clock(0.0)
    spur, _ = spur_dbc(t, v, CARRIER, OFFSET)
    assert spur < -90


def test_spur_record_too_short():
    t, v = fm_clock(1e6, span=100e-9)
    with pytest.raises(WaveformError, match="does not resolve"):
        spur_dbc(t, v, CARRIER, OFFSET)


def test_spur_garbled():
    t, v = fm_clock(1e6)
    v[1000] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        spur_dbc(t, v, CARRIER, OFFSET)
