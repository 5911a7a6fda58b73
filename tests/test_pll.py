"""The PLL bench's reading of edges: divider counts, phase errors and lock, on known answers and broken inputs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from tulipring import pll  # noqa: E402
from tulipring.waveform import WaveformError  # noqa: E402

PS = 1e-12
NS = 1e-9
REFERENCE = 10 * NS


def locked_run(cycles=200, ratio=5, lock_at=80, offset=5 * PS, early=-2 * NS):
    """Reference edges every 10 ns and a VCO at 2 x ratio edges a cycle, whose feedback edge sits `early`
    from the reference before cycle lock_at and `offset` after."""
    edges = 2 * ratio
    reference = np.arange(cycles + 1) * REFERENCE + 3 * NS
    feedback = reference + np.where(np.arange(cycles + 1) < lock_at, early, offset)
    # clock edges spread evenly between feedback edges, so every reference cycle holds the same count
    clock = np.concatenate([np.linspace(start, end, edges, endpoint=False)
                            for start, end in zip(feedback[:-1], feedback[1:])] + [feedback[-1:]])
    time = np.linspace(0, reference[-1] + NS, 2001)
    vctrl = np.full(time.size, 0.8)
    return reference, feedback, clock, time, vctrl


def segment(lock_within=150, ratio=5):
    return pll.Segment("case", ratio, 0.0, 1.0, lock_within)


# counting

def test_count_between_counts_each_interval():
    assert list(pll.count_between([1, 2, 3, 5, 8], [0, 2.5, 6, 9])) == [2, 2, 1]


def test_divider_errors_names_the_long_period():
    clock = np.arange(200) * 0.5 * NS
    feedback = clock[::10].copy()
    feedback[5:] = clock[51::10][:feedback.size - 5]
    errors = pll.divider_errors(clock, feedback, 10, 0.0, clock[-1])
    assert len(errors) == 1 and "holds 11 VCO cycles" in errors[0]


def test_divider_errors_of_a_clean_count_and_a_wrong_ratio():
    clock = np.arange(200) * 0.5 * NS
    feedback = clock[::10]
    assert pll.divider_errors(clock, feedback, 10, 0.0, clock[-1]) == []
    assert len(pll.divider_errors(clock, feedback, 5, 0.0, clock[-1])) == feedback.size - 1


# edges

def test_running_from_skips_stray_edges_at_rest():
    clock = np.concatenate([[2 * NS, 66 * NS], 1000 * NS + 3 * NS * np.arange(20)])
    assert pll.running_from(clock, 8, 10 * NS) == pytest.approx(1000 * NS)
    with pytest.raises(WaveformError, match="never makes"):
        pll.running_from(clock, 8, 2 * NS)


def test_feedback_edge_is_the_clock_edge_before_the_divided_fall():
    clock = np.arange(100) * 0.5 * NS
    falls = clock[[9, 19, 29]] + 20 * PS
    assert pll.feedback_edges(clock, falls, 100 * PS) == pytest.approx(clock[[9, 19, 29]])


def test_feedback_edges_fail_when_the_fall_lags_or_leads_every_clock_edge():
    clock = np.arange(100) * 0.5 * NS
    with pytest.raises(WaveformError, match="after the VCO edge"):
        pll.feedback_edges(clock, clock[[9, 19]] + 200 * PS, 100 * PS)
    with pytest.raises(WaveformError, match="before the first VCO edge"):
        pll.feedback_edges(clock + NS, [0.5 * NS], 100 * PS)


def test_phase_error_sign_and_missing_edge():
    reference = np.array([10, 20, 30, 40]) * NS
    feedback = np.array([10 * NS + 7 * PS, 20 * NS - 12 * PS, 44.9 * NS])
    errors = pll.phase_errors(reference, feedback, REFERENCE)
    assert errors[0] == pytest.approx(7 * PS)
    assert errors[1] == pytest.approx(-12 * PS)
    assert np.isnan(errors[2])
    assert errors[3] == pytest.approx(4.9 * NS)


def test_garbled_edges_fail():
    with pytest.raises(WaveformError, match="rising sequence"):
        pll.phase_errors([1.0, np.nan], [1.0], REFERENCE)
    with pytest.raises(WaveformError, match="rising sequence"):
        pll.divider_errors([2.0, 1.0], [1.0], 10, 0, 3)


# lock

def test_lock_is_found_where_the_phase_settles():
    reference, feedback, clock, time, vctrl = locked_run()
    lock = pll.judge(segment(), reference, feedback, clock, time, vctrl, REFERENCE, 10, 20 * PS, 50, (0.4, 1.3))
    assert lock.errors == []
    assert lock.lock_cycle == 80
    assert lock.worst_phase == pytest.approx(5 * PS)

    # the peak counts VCO edges in a reference cycle, so a steady run gives 2 x ratio x 100 MHz
    steady = locked_run(lock_at=0)
    lock = pll.judge(segment(), *steady, REFERENCE, 10, 20 * PS, 50, (0.4, 1.3))
    assert lock.peak_hz == pytest.approx(1.0e9)


def test_lock_holds_when_the_phase_error_changes_sign():
    reference, feedback, clock, time, vctrl = locked_run(offset=5 * PS)
    # the feedback edge, and every VCO edge with it, falls 5 ps before or after the reference in turn
    flip = np.where(np.arange(reference.size) % 2 == 0, 0.0, -10 * PS)
    feedback = feedback + np.where(np.arange(reference.size) >= 80, flip, 0.0)
    clock = np.concatenate([np.linspace(start, end, 10, endpoint=False)
                            for start, end in zip(feedback[:-1], feedback[1:])] + [feedback[-1:]])
    lock = pll.judge(segment(), reference, feedback, clock, time, vctrl, REFERENCE, 10, 20 * PS, 50, (0.4, 1.3))
    assert lock.errors == []
    assert lock.lock_cycle == 80


def test_lock_too_late_and_phase_too_large_fail():
    reference, feedback, clock, time, vctrl = locked_run()
    late = pll.judge(segment(lock_within=60), reference, feedback, clock, time, vctrl, REFERENCE, 10, 20 * PS, 50,
                     (0.4, 1.3))
    assert late.lock_time is None and "no lock within 60" in late.errors[0]

    reference, feedback, clock, time, vctrl = locked_run(offset=40 * PS)
    wide = pll.judge(segment(), reference, feedback, clock, time, vctrl, REFERENCE, 10, 20 * PS, 50, (0.4, 1.3))
    assert wide.lock_cycle is None


def test_a_static_offset_locks_only_when_it_is_taken_out():
    reference, feedback, clock, time, vctrl = locked_run(offset=60 * PS)
    assert pll.judge(segment(), reference, feedback, clock, time, vctrl, REFERENCE, 10, 20 * PS, 50,
                     (0.4, 1.3)).lock_cycle is None
    steady = pll.judge(segment(), reference, feedback, clock, time, vctrl, REFERENCE, 10, 20 * PS, 50, (0.4, 1.3),
                       offset=60 * PS)
    assert steady.errors == [] and steady.lock_cycle == 80
    assert steady.worst_phase == pytest.approx(0.0, abs=1e-15)


def test_wrong_edge_count_and_vctrl_after_lock_fail():
    reference, feedback, clock, time, vctrl = locked_run()
    # one extra VCO edge in cycle 150
    clock = np.sort(np.append(clock, reference[150] + 1 * NS + 0.1 * PS))
    vctrl[-10:] = 1.35
    lock = pll.judge(segment(), reference, feedback, clock, time, vctrl, REFERENCE, 10, 20 * PS, 50, (0.4, 1.3))
    assert any("11 VCO edges" in error for error in lock.errors)
    assert any("vctrl spans" in error for error in lock.errors)


def test_half_the_ratio_never_locks():
    reference, feedback, clock, time, vctrl = locked_run()
    lock = pll.judge(segment(ratio=10), reference, feedback, clock, time, vctrl, REFERENCE, 20, 20 * PS, 50,
                     (0.4, 1.3))
    assert lock.lock_cycle is None and lock.errors
