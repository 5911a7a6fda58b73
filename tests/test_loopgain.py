import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tulipring.loopgain import double_injection, margin, worst
from tulipring.waveform import WaveformError

FREQ = np.logspace(3, 10, 701)


def two_pole(dc_gain, first, second):
    s = 1j * FREQ
    return dc_gain / ((1 + s / first) * (1 + s / second))


def runs(forward, z_out, z_in):
    """Both injection runs at a break between a driver (gain forward, output z_out) and a load z_in."""
    # run 1: v_load - v_drive = 1, v_drive = -forward * v_load - z_out * v_load / z_in
    v_load = 1 / (1 + forward + z_out / z_in)
    v_drive = v_load - 1
    # run 2: 1 A into the joined node
    v_node = 1 / (1 / z_in + (1 + forward) / z_out)
    i_vbreak = -v_node / z_in
    return v_load, v_drive, i_vbreak


def test_double_injection_gives_the_loaded_return_ratio():
    forward = two_pole(300.0, 1e5, 5e7)
    z_out = 2e3 / (1 + 1j * FREQ / 1e9)
    z_in = 1 / (1j * 2 * np.pi * FREQ * 50e-15) + 1e4
    v_load, v_drive, i_vbreak = runs(forward, z_out, z_in)
    loop = double_injection(v_load, v_drive, np.zeros_like(i_vbreak), i_vbreak)
    assert np.allclose(loop, forward * z_in / (z_in + z_out), rtol=1e-9)


def test_voltage_injection_alone_is_off_where_the_load_is_heavy():
    forward = two_pole(100.0, 1e5, 5e7)
    z_out, z_in = 1e3 * np.ones_like(FREQ), 1e3 * np.ones_like(FREQ)
    v_load, v_drive, i_vbreak = runs(forward, z_out, z_in)
    loop = double_injection(v_load, v_drive, np.zeros_like(i_vbreak), i_vbreak)
    assert np.allclose(loop, forward / 2)
    assert not np.allclose(-v_drive / v_load, forward / 2, rtol=0.1)


def test_margin_of_two_poles():
    # dc gain 1000, poles at 1 kHz and 1 MHz: crossover near 786 kHz, margin near 51.8 degrees
    ugf, pm = margin(FREQ / (2 * np.pi) * 2 * np.pi, two_pole(1000.0, 1e3, 1e6))
    w = ugf
    expected = 180 - np.degrees(np.arctan(w / 1e3) + np.arctan(w / 1e6))
    assert abs(abs(two_pole(1000.0, 1e3, 1e6)[np.argmin(abs(FREQ - ugf))]) - 1) < 0.05
    assert pm == pytest.approx(expected, abs=0.3)
    assert 50 < pm < 54


def test_margin_sign_catches_a_positive_loop():
    _, pm = margin(FREQ, -two_pole(1000.0, 1e3, 1e6))
    assert pm < 0 or pm > 180


def test_margin_needs_a_crossover():
    with pytest.raises(WaveformError):
        margin(FREQ, two_pole(0.5, 1e3, 1e6))
    with pytest.raises(WaveformError):
        margin(FREQ, two_pole(1e9, 1e9, 1e10))


def test_margin_rejects_garbled_input():
    with pytest.raises(WaveformError):
        margin(FREQ[::-1], two_pole(1000.0, 1e3, 1e6))
    bad = two_pole(1000.0, 1e3, 1e6)
    bad[10] = np.nan
    with pytest.raises(WaveformError):
        margin(FREQ, bad)
    with pytest.raises(WaveformError):
        worst([])


def test_worst_in_both_orders():
    rows = [("0.4 V", 3e7, 72.0), ("1.2 V", 4e7, 48.5)]
    assert worst(rows)[0] == "1.2 V"
    assert worst(rows[::-1])[0] == "1.2 V"


def test_margin_from_overshoot_of_known_second_order_loops():
    from tulipring.loopgain import margin_from_overshoot

    # zeta 0.5 overshoots by 16.3 % and has 51.8 degrees; zeta 1 has none and 76.3 degrees
    assert margin_from_overshoot(0.163) == pytest.approx(51.8, abs=0.3)
    assert margin_from_overshoot(0.0) == pytest.approx(76.3, abs=0.1)
    # more overshoot, less margin
    assert margin_from_overshoot(0.40) < margin_from_overshoot(0.10)
