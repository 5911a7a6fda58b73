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
