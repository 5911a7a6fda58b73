"""Run the PLL logic's tools and read the figures out of their logs."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("tulip_reset_sync", "tulip_divider", "tulip_detector", "tulip_pll_logic")]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class LogicError(Exception):
    pass


def figures(text, names):
    """The numbers printed as 'name = value' for each of names, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} is printed twice")
        if not NUMBER.match(value):
            raise LogicError(f"{name} = {value} is not a number")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"not printed: {', '.join(missing)}")
    return found


def worse_of(corners, name):
    """The lower of a figure over the corners, with the corner it came from."""
    if not corners:
        raise LogicError(f"no corner gives {name}")
    corner = min(corners, key=lambda key: corners[key][name])
    return corners[corner][name], corner


def route_violations(log):
    """Violations left by the detailed router: the count of its last pass, which must have completed."""
    count, finished = None, False
    for line in log.splitlines():
        match = VIOLATIONS.search(line)
        if match:
            if not match.group(1).isdigit():
                raise LogicError(f"unreadable violation count: {line.strip()}")
            count, finished = int(match.group(1)), False
        elif line.strip() == ROUTED:
            finished = True
    if count is None:
        raise LogicError("the route log has no violation count")
    if not finished:
        raise LogicError("the route log ends before detailed routing completed")
    return count


def drc_entries(report):
    """Violations listed in the detailed router's report."""
    return sum(1 for line in report.splitlines() if line.startswith("violation type:"))


def run(command, log, timeout, cwd=ROOT, env=None):
    """Run a tool with its output in log; a failure or a time-out raises LogicError."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as file:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=file, stderr=subprocess.STDOUT,
                                    timeout=timeout, check=False)
        except subprocess.TimeoutExpired as err:
            raise LogicError(f"{command[0]} timed out after {timeout} s; see {log}") from err
        except OSError as err:
            raise LogicError(f"cannot run {command[0]}: {err.strerror}") from err
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise LogicError(f"{command[0]} exited with {result.returncode}; see {log}\n{tail}")
    return log.read_text(errors="replace")


def reference_and_reset(vdd, reference_hz, reset_at):
    """Deck lines for the reference clock and the reset release, each through its source resistance."""
    period = 1 / reference_hz
    return (f"vreference source_reference 0 pulse(0 {vdd} 3n 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})\n"
            "rreference source_reference reference 50\n"
            f"vreset source_reset 0 pwl(0 0 {reset_at:.3e} 0 {reset_at + 100e-12:.4e} {vdd})\n"
            "rreset source_reset reset_n 1k\n")


def pulses(t, v, level):
    """(start, end) of every high pulse that starts and ends inside the trace."""
    from tulipring.waveform import crossings

    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    found = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            found.append((float(start), float(later[0])))
    return found


def divider_cycles(divided_rises, f_vco, t_start):
    """VCO cycles in each period of the divided output after t_start."""
    import numpy as np

    rises = np.asarray(divided_rises, dtype=float)
    if np.isnan(rises).any() or np.any(np.diff(rises) <= 0):
        raise LogicError("divided edges are not a rising sequence of times")
    rises = rises[rises >= t_start]
    if rises.size < 3:
        raise LogicError(f"only {rises.size} divided edges after {t_start * 1e9:.0f} ns")
    return np.diff(rises) * f_vco


def detector_errors(reference_rises, divided_falls, up_pulses, down_pulses, window, tolerance, coincident=0.0,
                    feedback=None):
    """Faults of a tri-state detector inside window (start, stop): each up pulse must run from a reference
    rise to a divided fall and each down pulse from a divided fall to a reference rise, within tolerance,
    and every edge of either input must open, close or fall inside a pulse. Where `feedback` gives the VCO
    edge behind each divided fall, a reference edge within `coincident` of a feedback edge needs no pulse,
    and neither does that divided fall, because the output bridges do not pass a pulse that short."""
    import numpy as np

    t_start, t_stop = window
    if not t_start < t_stop:
        raise LogicError(f"empty window {t_start} to {t_stop}")

    reference = np.asarray(reference_rises, dtype=float)
    divided = np.asarray(divided_falls, dtype=float)
    for name, edges in (("reference", reference), ("divided", divided)):
        if np.isnan(edges).any() or np.any(np.diff(edges) <= 0):
            raise LogicError(f"{name} edges are not a rising sequence of times")

    def near(edges, time):
        return edges.size and np.min(np.abs(edges - time)) <= tolerance

    errors = []
    for name, pulses_, opening, closing in (("up", up_pulses, reference, divided),
                                            ("down", down_pulses, divided, reference)):
        for start, end in pulses_:
            if not t_start <= start <= t_stop:
                continue
            if not near(opening, start):
                errors.append(f"{name} pulse at {start * 1e9:.3f} ns starts on no input edge")
            if not near(closing, end):
                errors.append(f"{name} pulse at {start * 1e9:.3f} ns ends on no input edge")

    # every input edge either opens a pulse, closes one, or falls inside one of its own side
    up = [(start, end) for start, end in up_pulses]
    down = [(start, end) for start, end in down_pulses]
    if feedback is None:
        close = {"reference": np.zeros(reference.size, dtype=bool), "divided": np.zeros(divided.size, dtype=bool)}
    else:
        feedback = np.asarray(feedback, dtype=float)
        if feedback.size != divided.size:
            raise LogicError(f"{feedback.size} feedback edges for {divided.size} divided edges")

        def nearest(edges, others):
            if others.size < 2:
                return np.abs(edges - others[0]) if others.size else np.full(edges.size, np.inf)
            index = np.clip(np.searchsorted(others, edges), 1, others.size - 1)
            return np.minimum(np.abs(others[index - 1] - edges), np.abs(others[index] - edges))

        close = {"reference": nearest(reference, feedback) <= coincident,
                 "divided": nearest(feedback, reference) <= coincident}
    for name, edges, own, other in (("reference", reference, up, down), ("divided", divided, down, up)):
        chosen = (edges >= t_start) & (edges <= t_stop)
        if not chosen.any():
            errors.append(f"no {name} edge between {t_start * 1e9:.0f} and {t_stop * 1e9:.0f} ns")
        for edge, coincides in zip(edges[chosen], close[name][chosen]):
            answered = coincides or any(start - tolerance <= edge <= end + tolerance for start, end in own) or \
                any(abs(end - edge) <= tolerance for start, end in other)
            if not answered:
                errors.append(f"{name} edge at {edge * 1e9:.3f} ns is not answered")
    return errors
