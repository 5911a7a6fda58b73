#!/usr/bin/env python3
"""The ring's own start from its DC balance point at the bottom of the band, at every corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

import numpy as np

from tulipring import spice, vco, waveform

TARGET = 1.0e9
# at ss_cold the balance point is only weakly unstable, so the run is long
STOP = 300e-9
WINDOW = 20e-9


def main(corners):
    stuck = 0
    for corner_name in corners:
        corner = spice.standalone(corner_name, spice.ROOT / "build" / "extra" / "rest" / corner_name)
        control, _ = vco.find_control(corner, TARGET)

        # no kick: only the solver's own rounding moves the ring off the balance point
        probes = vco.PROBES + [f"v({node})" for node in vco.RING]
        body = vco.fixture(corner, f"{control:.5f}") + vco.transient(STOP, "rest", probes)
        spice.run(corner, "rest", body, "ring from rest", seeds=vco.seeds(corner, f"{control:.5f}"))
        data = waveform.read_wrdata(corner.folder / "rest.txt")
        time, node = data["time"], data[f"v({vco.RING[2]})"]
        vring = waveform.time_average(time, data["v(xvco.vring)"], STOP - WINDOW, time[-1])
        tone = waveform.measure_tone(time, node, vring / 2, STOP - WINDOW, STOP, full_swing=vring)

        # first time the ring node swings across half of vring
        grid = np.arange(0.0, STOP, 0.1e-9)
        swing = np.array([np.ptp(node[(time >= start) & (time < start + 2e-9)]) for start in grid])
        wide = np.flatnonzero(swing > vring / 2)
        onset = f"{grid[wide[0]] * 1e9:.1f} ns" if wide.size else "never"
        print(f"{corner_name}: vctrl {control:.4f} V, vring {vring:.4f} V, ring {tone.status} "
              f"{tone.freq_hz / 1e9:.4f} GHz in the last {WINDOW * 1e9:.0f} ns, swing past half of vring at {onset}")
        stuck += tone.status != "running"
    print(f"stuck = {stuck}")
    return 1 if stuck else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:] or ["tt", "ss_cold", "ss_hot", "ff_hot"]))
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"rest: {error}")
