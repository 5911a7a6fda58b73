#!/usr/bin/env python3
"""reset: the PLL logic in Icarus, from reset with unknown clocks; prints unknown_outputs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tulipring.logic import RTL, ROOT, LogicError, figures, run


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    bench = ROOT / "benches" / "logic" / "reset_tb.sv"
    program = folder / "reset.vvp"

    run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, RTL), str(bench)],
        folder / "iverilog.log", timeout=120)
    output = run(["vvp", "-n", str(program)], folder / "vvp.log", timeout=300)

    found = figures(output, ["unknown_outputs", "divided_edges"])
    if found["divided_edges"] < 200:
        raise LogicError(f"the divider gave only {found['divided_edges']:.0f} edges, so the clocks did not run")
    unknown = int(found["unknown_outputs"])
    if unknown:
        print(f"reset: {unknown} outputs were unknown after reset")
    # the row logic_reset judges the count, so a count above zero is a figure, not a failed run
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as err:
        print(f"reset: {err}", file=sys.stderr)
        sys.exit(1)
