#!/usr/bin/env python3
"""rail: vring's shift per volt of vdd33 at the regulator's operating point."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tulipring import spice, vco, waveform

# the middle of the band at every corner
CONTROL = 0.85
STEP = 0.1
RAIL = (3.0, 3.6)


def main():
    corner = spice.Corner()
    low, high = max(RAIL[0], corner.vdd33 - STEP), min(RAIL[1], corner.vdd33 + STEP)
    body = vco.fixture(corner, CONTROL) + f"""
.control
set num_threads=1
dc vsupply33 {low:.3f} {high:.3f} {(high - low) / 4:.4f}
set wr_singlescale
set wr_vecnames
wrdata rail.txt v(vdd33) v(xvco.vring) v(xvco.vrep)
.endc
"""
    spice.run(corner, "rail", body, "rail: vring against vdd33 at the operating point")
    data = waveform.read_wrdata(corner.folder / "rail.txt")
    vdd33, vring = data["v(vdd33)"], data["v(xvco.vring)"]
    for supply, ring, rep in zip(vdd33, vring, data["v(xvco.vrep)"]):
        print(f"vdd33 {supply:.3f} V: vring {ring:.5f} V, vrep {rep:.5f} V")
    slope = (vring[-1] - vring[0]) / (vdd33[-1] - vdd33[0])
    print(f"taken at vctrl {CONTROL:.2f} V with the ring at its balance point, vdd33 {vdd33[0]:.3f} to "
          f"{vdd33[-1]:.3f} V: vring moves {1e3 * slope:+.3f} mV/V")
    print(f"dvring_mv_per_v = {abs(1e3 * slope):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"rail: {error}")
