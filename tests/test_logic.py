"""The readers and checks of the PLL logic's benches, on known answers and on broken inputs."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from tulipring.logic import (  # noqa: E402
    RTL,
    LogicError,
    detector_errors,
    divider_cycles,
    drc_entries,
    figures,
    pulses,
    route_violations,
    worse_of,
)

CASES = ROOT / "tests" / "cases" / "logic"
CORNER = ["corner_setup_slack_ns", "corner_hold_slack_ns", "corner_pulse_slack_ns", "corner_cells",
          "corner_area_um2"]
NS = 1e-9


# printed figures

def test_figures_of_a_timing_log():
    found = figures((CASES / "timing_slow.log").read_text(), CORNER)
    assert found["corner_setup_slack_ns"] == pytest.approx(0.106)
    assert found["corner_hold_slack_ns"] == pytest.approx(0.259)
    assert found["corner_cells"] == 89


def test_a_cut_timing_log_fails():
    with pytest.raises(LogicError, match="not printed: corner_pulse_slack_ns"):
        figures((CASES / "timing_cut.log").read_text(), CORNER)


def test_a_garbled_figure_fails():
    with pytest.raises(LogicError, match="not a number"):
        figures((CASES / "timing_garbled.log").read_text(), CORNER)


def test_a_figure_printed_twice_fails():
    with pytest.raises(LogicError, match="twice"):
        figures("unknown_outputs = 0\nunknown_outputs = 2\n", ["unknown_outputs"])


def test_negative_and_exponent_figures():
    found = figures("setup_slack_ns = -0.25\narea = 2.1e3\n", ["setup_slack_ns", "area"])
    assert found == {"setup_slack_ns": -0.25, "area": 2100.0}


# the worse of two corners, in both orders

@pytest.mark.parametrize("slow, fast, expected", [(0.1, 0.6, (0.1, "slow")), (0.6, -0.1, (-0.1, "fast"))])
def test_worse_of_two_corners(slow, fast, expected):
    corners = {"slow": {"corner_setup_slack_ns": slow}, "fast": {"corner_setup_slack_ns": fast}}
    assert worse_of(corners, "corner_setup_slack_ns") == expected


def test_worse_of_no_corner_fails():
    with pytest.raises(LogicError):
        worse_of({}, "corner_setup_slack_ns")


# routing

def test_route_clean_takes_the_last_pass():
    assert route_violations((CASES / "route_clean.log").read_text()) == 0


def test_route_dirty():
    assert route_violations((CASES / "route_dirty.log").read_text()) == 3


def test_route_log_without_completion_fails():
    with pytest.raises(LogicError, match="before detailed routing completed"):
        route_violations((CASES / "route_unfinished.log").read_text())


def test_route_log_with_a_garbled_count_fails():
    with pytest.raises(LogicError, match="unreadable"):
        route_violations((CASES / "route_garbled.log").read_text())


def test_empty_route_log_fails():
    with pytest.raises(LogicError, match="no violation count"):
        route_violations("")


def test_drc_report_entries():
    assert drc_entries((CASES / "drc_two.rpt").read_text()) == 2
    assert drc_entries("") == 0


# divider count

def test_divider_cycles_of_a_known_period():
    rises = 3 * NS + 10 * NS * np.arange(12)
    assert divider_cycles(rises, 2.0e9, 20 * NS) == pytest.approx(np.full(9, 20.0))


def test_divider_cycles_see_a_doubled_period():
    rises = 3 * NS + 20 * NS * np.arange(8)
    assert divider_cycles(rises, 2.0e9, 20 * NS) == pytest.approx(np.full(6, 40.0))


@pytest.mark.parametrize("rises", [[1e-9, 3e-9, 2e-9, 4e-9], [1e-9, float("nan"), 3e-9, 4e-9]])
def test_divider_cycles_refuse_garbled_edges(rises):
    with pytest.raises(LogicError, match="rising sequence"):
        divider_cycles(rises, 2.0e9, 0.0)


def test_divider_cycles_need_three_edges():
    with pytest.raises(LogicError, match="only 2"):
        divider_cycles([1e-9, 11e-9], 2.0e9, 0.0)


# detector

def square(t, rises, width):
    return sum(((t >= start) & (t < start + width)).astype(float) for start in rises) * 1.2


def test_pulses_of_a_square_wave():
    t = np.linspace(0, 100 * NS, 100001)
    found = pulses(t, square(t, [10 * NS, 40 * NS], 5 * NS), 0.6)
    assert [(start / NS, end / NS) for start, end in found] == [pytest.approx((10, 15), abs=2e-3),
                                                                pytest.approx((40, 45), abs=2e-3)]


REFERENCE = 3 * NS + 10 * NS * np.arange(10)
WINDOW = (10 * NS, 85 * NS)


def test_detector_locked_with_the_divider_ahead():
    divided = REFERENCE - 2 * NS
    down = [(edge, edge + 2 * NS) for edge in divided]
    assert detector_errors(REFERENCE, divided, [], down, WINDOW, 50e-12) == []


def test_detector_locked_with_the_reference_ahead():
    divided = REFERENCE + 1.5 * NS
    up = [(edge, edge + 1.5 * NS) for edge in REFERENCE]
    assert detector_errors(REFERENCE, divided, up, [], WINDOW, 50e-12) == []


def test_detector_with_the_feedback_at_half_the_reference():
    divided = 5 * NS + 20 * NS * np.arange(5)
    up = [(reference, divided[divided > reference][0]) for reference in REFERENCE[::2] + 10 * NS
          if (divided > reference).any()]
    assert detector_errors(REFERENCE, divided, up, [], WINDOW, 50e-12) == []


def test_detector_with_swapped_outputs_fails():
    divided = REFERENCE - 2 * NS
    up = [(edge, edge + 2 * NS) for edge in divided]
    errors = detector_errors(REFERENCE, divided, up, [], WINDOW, 50e-12)
    assert any("up pulse" in error and "starts on no input edge" in error for error in errors)


def test_a_silent_detector_fails():
    divided = REFERENCE - 2 * NS
    errors = detector_errors(REFERENCE, divided, [], [], WINDOW, 50e-12)
    assert any("not answered" in error for error in errors)


def test_a_pulse_that_ends_late_fails():
    divided = REFERENCE - 2 * NS
    down = [(edge, edge + 2.2 * NS) for edge in divided]
    errors = detector_errors(REFERENCE, divided, [], down, WINDOW, 50e-12)
    assert any("ends on no input edge" in error for error in errors)


def test_a_window_without_edges_fails():
    errors = detector_errors(REFERENCE, REFERENCE - 2 * NS, [], [], (200 * NS, 300 * NS), 50e-12)
    assert any("no reference edge" in error for error in errors)


# the RTL's own count, every ratio, in Icarus

def test_divider_counts_every_ratio(tmp_path):
    program = tmp_path / "divider.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, RTL),
                    str(ROOT / "tests" / "divider_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    counts = {}
    for line in output.splitlines():
        if line.startswith("ratio "):
            _, ratio, _, cycles = line.split()
            counts[int(ratio)] = int(cycles)
    assert counts == {ratio: ratio for ratio in range(2, 16)} | {0: 2, 1: 2}


def test_coincident_edges_need_no_pulse_but_distant_ones_do():
    feedback = REFERENCE + 15e-12
    divided = feedback + 22e-12
    assert detector_errors(REFERENCE, divided, [], [], WINDOW, 50e-12, 40e-12, feedback) == []

    feedback = REFERENCE + 60e-12
    errors = detector_errors(REFERENCE, feedback + 22e-12, [], [], WINDOW, 50e-12, 40e-12, feedback)
    assert sum("not answered" in error for error in errors) == 16


def test_feedback_edges_of_another_length_fail():
    with pytest.raises(LogicError, match="feedback edges"):
        detector_errors(REFERENCE, REFERENCE, [], [], WINDOW, 50e-12, 40e-12, REFERENCE[:-1])
