"""Read a PLL run: divider counts, the phase of each reference cycle, and when lock was reached."""

from dataclasses import dataclass, field

import numpy as np

from .waveform import WaveformError


@dataclass
class Segment:
    """One stretch of a run at one ratio, from `start` (reset release or a ratio change) to `stop`."""
    name: str
    ratio: int
    start: float
    stop: float
    lock_within: int


@dataclass
class Lock:
    """What one segment showed."""
    cycles: int
    lock_cycle: int | None = None
    lock_time: float | None = None
    peak_hz: float = 0.0
    worst_phase: float | None = None
    vctrl_range: tuple | None = None
    errors: list = field(default_factory=list)


def rising(name, edges):
    edges = np.asarray(edges, dtype=float)
    if np.isnan(edges).any() or np.any(np.diff(edges) <= 0):
        raise WaveformError(f"{name} edges are not a rising sequence of times")
    return edges


def count_between(edges, marks):
    """Edges in each interval [marks[k], marks[k + 1])."""
    positions = np.searchsorted(np.asarray(edges, dtype=float), np.asarray(marks, dtype=float), side="left")
    return np.diff(positions)


def feedback_edges(clock_rises, divided_falls, max_lag):
    """The VCO edge behind each fall of the divided output: the last clock rise before it, which must lie
    within max_lag, since the detector's down flop is set on that edge."""
    clock_rises = rising("clock", clock_rises)
    divided_falls = rising("divided", divided_falls)
    index = np.searchsorted(clock_rises, divided_falls, side="right") - 1
    if np.any(index < 0):
        raise WaveformError("the divided output falls before the first VCO edge")
    edges = clock_rises[index]
    late = divided_falls - edges
    if np.any(late > max_lag):
        where = divided_falls[np.argmax(late > max_lag)]
        raise WaveformError(f"the divided output falls at {where * 1e9:.3f} ns, {np.max(late) * 1e12:.0f} ps "
                            f"after the VCO edge before it")
    return edges


def running_from(clock_rises, count, longest):
    """The first VCO edge from which the next `count` periods are each shorter than `longest`."""
    periods = np.diff(rising("clock", clock_rises)) < longest
    runs = np.convolve(periods.astype(int), np.ones(count, dtype=int), mode="valid")
    found = np.flatnonzero(runs == count)
    if not found.size:
        raise WaveformError(f"the VCO never makes {count} periods under {longest * 1e9:.1f} ns in a row")
    return float(clock_rises[found[0]])


def divider_errors(clock_rises, feedback, expected, start, stop):
    """Divider periods, feedback edge to feedback edge, that begin inside (start, stop) and hold other than
    `expected` VCO cycles."""
    clock_rises = rising("clock", clock_rises)
    feedback = rising("feedback", feedback)
    first = np.searchsorted(feedback, start)
    last = np.searchsorted(feedback, stop, side="right")
    marks = feedback[first:min(last + 1, feedback.size)]
    counts = count_between(clock_rises, marks)
    return [f"divider period at {marks[index] * 1e9:.2f} ns holds {count} VCO cycles, not {expected}"
            for index, count in enumerate(counts) if count != expected]


def phase_errors(reference, feedback, period):
    """Feedback edge minus reference edge for each reference edge, NaN where no feedback edge lies within
    half a reference period."""
    reference = rising("reference", reference)
    feedback = rising("feedback", feedback)
    errors = np.full(reference.size, np.nan)
    if not feedback.size:
        return errors
    after = np.searchsorted(feedback, reference)
    for k, edge in enumerate(reference):
        nearest = min((feedback[i] for i in (after[k] - 1, after[k]) if 0 <= i < feedback.size),
                      key=lambda value: abs(value - edge))
        if abs(nearest - edge) < period / 2:
            errors[k] = nearest - edge
    return errors


def judge(segment, reference, feedback, clock_rises, time, vctrl, period, expected, phase_limit, run_cycles,
          vctrl_limits, offset=0.0):
    """Lock of one segment: the first of `run_cycles` consecutive reference cycles, each with `expected`
    VCO edges and |phase error| under phase_limit, must begin within segment.lock_within cycles of the
    segment's start. From there on every cycle keeps `expected` edges and a feedback edge, and vctrl stays
    within vctrl_limits. With an offset, the phase error is taken from it, so that a loop that settles with a
    static phase offset can be judged on how steady its phase is."""
    reference = rising("reference", reference)
    inside = reference[(reference >= segment.start) & (reference <= segment.stop)]
    if inside.size < run_cycles + 1:
        raise WaveformError(f"{segment.name}: {inside.size} reference edges from {segment.start * 1e9:.0f} to "
                            f"{segment.stop * 1e9:.0f} ns")
    # edges are counted from half a VCO period before each reference edge, so that a locked VCO edge that
    # sits a few ps either side of the reference edge is counted once
    counts = count_between(clock_rises, inside - period / (2 * expected))
    phases = phase_errors(inside, feedback, period)[:-1]
    good = (counts == expected) & (np.abs(np.nan_to_num(phases - offset, nan=np.inf)) < phase_limit)
    result = Lock(cycles=good.size, peak_hz=float(np.max(counts)) / period)

    runs = np.convolve(good.astype(int), np.ones(run_cycles, dtype=int), mode="valid")
    found = np.flatnonzero(runs == run_cycles)
    result.lock_cycle = int(found[0]) if found.size else None
    if result.lock_cycle is None or result.lock_cycle > segment.lock_within:
        where = "none" if result.lock_cycle is None else f"it began after {result.lock_cycle}"
        result.errors.append(f"{segment.name}: no lock within {segment.lock_within} reference cycles ({where} "
                             f"of {good.size})")
        return result

    result.lock_time = float(inside[result.lock_cycle])
    for k in range(result.lock_cycle, good.size):
        if counts[k] != expected:
            result.errors.append(f"{segment.name}: {counts[k]} VCO edges in the reference cycle at "
                                 f"{inside[k] * 1e9:.2f} ns after lock, not {expected}")
        if np.isnan(phases[k]):
            result.errors.append(f"{segment.name}: cycle slip at {inside[k] * 1e9:.2f} ns after lock")
    after = (time >= result.lock_time) & (time <= inside[-1])
    low, high = float(np.min(vctrl[after])), float(np.max(vctrl[after]))
    result.vctrl_range = (low, high)
    if low < vctrl_limits[0] or high > vctrl_limits[1]:
        result.errors.append(f"{segment.name}: vctrl spans {low:.3f} to {high:.3f} V after lock")
    result.worst_phase = float(np.nanmax(np.abs(phases[result.lock_cycle:] - offset)))
    return result
