#!/usr/bin/env python3
"""leak: current drawn by the control input over 0 to 1.3 V, enabled and disabled."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import spice, vco, waveform


def main():
    corner = spice.Corner()
    worst = 0.0
    for enabled in (True, False):
        name = "enabled" if enabled else "disabled"
        body = vco.fixture(corner, 0, enable=corner.vdd if enabled else 0) + f"""
.control
set num_threads=1
dc vcontrol 0 1.3 0.1
let ictrl_na = abs(i(vcontrol)) * 1e9
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(vctrl) ictrl_na
.endc
"""
        spice.run(corner, name, body, f"leak {name}")
        data = waveform.read_wrdata(corner.folder / f"{name}.txt")
        current = data["ictrl_na"]
        peak = int(np.argmax(current))
        worst = max(worst, float(current[peak]))
        print(f"{name}: largest {current[peak]:.4g} nA at vctrl {data['v(vctrl)'][peak]:.2f} V")
    print(f"i_ctrl_na = {worst:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"leak: {error}")
