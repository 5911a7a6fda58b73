#!/usr/bin/env python3
"""push: static pushing from the 3.3 V rail and total power, at the vctrl for 1.5 GHz.

Each vdd33 level is a run of its own, settled from its own operating point.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tulipring import spice, vco, waveform

TARGET = 1.5e9
STEP = 0.1
RAIL = (3.0, 3.6)
# each level is a run of its own from its operating point: the last of vring's settling there (about 5 uV at tt
# and 50 uV at ss_cold at 110 ns) is alike at both levels and cancels in the difference, while a step of vdd33
# within one run left a tail of hundreds of uV for over 100 ns (the regulator's slow pole)
STOP = 120e-9
WINDOW = 20e-9
# the levels differ by about 0.03 % in frequency, so they keep the tighter tolerance
PRECISE = ".option reltol=1e-4\n"


def level(corner, name, control, vdd33):
    """Ring frequency, vring and power over the last WINDOW of a run at one vdd33 level."""
    circuit = lambda vctrl: vco.fixture(corner, vctrl, vdd33=f"{vdd33:.4f}")
    # the operating point at the control level settles far sooner than a fall from 1.3 V
    body = vco.kick() + circuit(f"{control:.5f}") + PRECISE + vco.transient(STOP, name)
    spice.run(corner, name, body, f"push vdd33 {vdd33:.2f} V", seeds=vco.seeds(corner, f"{control:.5f}", circuit))
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    time = data["time"]
    start, end = time[-1] - WINDOW, time[-1]
    vring = waveform.time_average(time, data["v(xvco.vring)"], start, end)
    tone = waveform.measure_tone(time, data["v(xvco.xcore.vm)"], vring / 2, start, end, full_swing=vring)
    if tone.status != "running":
        raise waveform.WaveformError(f"the ring is stopped at vdd33 = {vdd33:.2f} V")
    power = -waveform.time_average(time, data["i(vsupply33)"], start, end) * vdd33 \
        - waveform.time_average(time, data["i(vsupply)"], start, end) * corner.vdd
    print(f"vdd33 {vdd33:.2f} V: vring {vring:.5f} V, f {tone.freq_hz / 1e9:.5f} GHz, power {power * 1e3:.3f} mW "
          f"(last {WINDOW * 1e9:.0f} ns of a {STOP * 1e9:.0f} ns run)")
    return vring, tone.freq_hz, power


def main():
    corner = spice.Corner()
    control, gain = vco.find_control(corner, TARGET)

    # at a corner whose vdd33 is at an end of its range, the nominal level is also the low or the high one
    levels = [corner.vdd33, max(RAIL[0], corner.vdd33 - STEP), min(RAIL[1], corner.vdd33 + STEP)]
    runs = {}
    for name, vdd33 in zip(("push_nominal", "push_low", "push_high"), levels):
        if vdd33 not in runs:
            runs[vdd33] = level(corner, name, control, vdd33)
    (_, nominal, power), low, high = (runs[vdd33] for vdd33 in levels)
    vco.on_target(f"pushing and power at vdd33 {levels[0]:.2f} V", nominal, TARGET)
    span = levels[2] - levels[1]
    print(f"dvring_dvdd33_mv_per_v = {1e3 * (high[0] - low[0]) / span:.3f}")
    print(f"static_mhz_per_v = {abs(high[1] - low[1]) / span / 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"push: {error}")
