#!/usr/bin/env python3
"""states: release the whole VCO from each of the eight ring states and from its operating point."""

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tulipring import spice, vco, waveform

CONTROLS = [0.8, 1.3]
STOP = 60e-9
WINDOW = (45e-9, 60e-9)
FORCE_TOLERANCE = 0.05
# below the lowest clamp level, so that a forced node never feeds the ring supply
FORCE_HIGH = 1.15


def release(corner, name, control, state):
    """One run from a forced ring state (None: from the operating point). Returns (oscillates, note)."""
    body = vco.fixture(corner, control)
    high = min(control, FORCE_HIGH)
    if state is not None:
        # .ic without uic: the operating point holds the ring nodes and settles the regulator around them
        body += ".ic " + " ".join(f"v({node})={high * bit:.3f}" for node, bit in zip(vco.RING, state)) + "\n"
    probes = vco.PROBES + [f"v({node})" for node in vco.RING]
    body += vco.transient(STOP, name, probes, step="10p")
    spice.run(corner, name, body, f"states {name}")
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    time = data["time"]

    if state is not None:
        held = [float(data[f"v({node})"][0]) for node in vco.RING]
        for bit, level in zip(state, held):
            if abs(level - bit * high) > FORCE_TOLERANCE:
                raise waveform.WaveformError(f"{name}: ring node at {level:.3f} V at release, "
                                             f"not at its forced level {bit * high:.3f} V")
    vring = waveform.time_average(time, data["v(xvco.vring)"], WINDOW[0], min(WINDOW[1], time[-1]))
    ring = waveform.measure_tone(time, data["v(xvco.xcore.vm)"], vring / 2, *WINDOW)
    clock = waveform.measure_tone(time, data["v(clk)"], corner.vdd / 2, *WINDOW)
    note = f"ring {ring.status} {ring.freq_hz / 1e9:.3f} GHz, clk {clock.status} {clock.freq_hz / 1e9:.3f} GHz"
    return ring.status == "running" and clock.status == "running", note


def main():
    corner = spice.Corner()
    stuck = 0
    for control in CONTROLS:
        cases = [None] + list(itertools.product((0, 1), repeat=3))
        for state in cases:
            label = "op" if state is None else "".join(str(bit) for bit in state)
            name = f"v{round(control * 100):03d}_{label}"
            oscillates, note = release(corner, name, control, state)
            stuck += not oscillates
            print(f"vctrl {control:.2f} V, start {label} (vo vp vm): {note}")
    print(f"stuck = {stuck}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"states: {error}")
