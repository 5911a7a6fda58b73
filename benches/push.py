#!/usr/bin/env python3
"""push: static pushing from the 3.3 V rail and total power, at the vctrl for 1.5 GHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import spice, vco, waveform

TARGET = 1.5e9
STEP = 0.1
RAIL = (3.0, 3.6)
FIRST = 150e-9
HOLD = 250e-9
WINDOW = 20e-9


def main():
    corner = spice.Corner()
    control, gain = vco.find_control(corner, TARGET)

    levels = [corner.vdd33, max(RAIL[0], corner.vdd33 - STEP), min(RAIL[1], corner.vdd33 + STEP)]
    pwl, stop = spice.staircase(levels, FIRST, HOLD)
    # the operating point at the control level settles far sooner than a fall from 1.3 V
    body = vco.kick() + vco.fixture(corner, f"{control:.5f}", vdd33=f"pwl({pwl})") + vco.transient(stop, "push")
    spice.run(corner, "push", body, "push vdd33 steps", seeds=vco.seeds(corner, f"{control:.5f}")[:1])
    data = waveform.read_wrdata(corner.folder / "push.txt")
    time = data["time"]

    rows = []
    for level, (start, end) in zip(levels, spice.windows(len(levels), FIRST, HOLD, WINDOW)):
        inside = (time >= start) & (time <= end)
        vring = float(np.mean(data["v(xvco.vring)"][inside]))
        tone = waveform.measure_tone(time, data["v(xvco.xcore.vm)"], vring / 2, start, end, full_swing=vring)
        if tone.status != "running":
            raise waveform.WaveformError(f"the ring is stopped at vdd33 = {level:.2f} V")
        power = -float(np.mean(data["i(vsupply33)"][inside])) * level \
            - float(np.mean(data["i(vsupply)"][inside])) * corner.vdd
        rows.append((level, vring, tone.freq_hz, power))
        print(f"vdd33 {level:.2f} V: vring {vring:.5f} V, f {tone.freq_hz / 1e9:.5f} GHz, power {power * 1e3:.3f} mW")

    (_, _, nominal, power), low, high = rows
    vco.on_target(f"pushing and power at vdd33 {levels[0]:.2f} V", nominal, TARGET)
    span = high[0] - low[0]
    print(f"dvring_dvdd33_mv_per_v = {1e3 * (high[1] - low[1]) / span:.3f}")
    print(f"static_mhz_per_v = {abs(high[2] - low[2]) / span / 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"push: {error}")
