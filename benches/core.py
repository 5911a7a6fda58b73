#!/usr/bin/env python3
"""core: ring frequency of the core alone, its own main follower holding vring at 1.20 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import spice, waveform

TARGET = 1.20
TOLERANCE = 10e-3
SEARCH = [2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7, 2.8, 2.9]
FIRST = 30e-9
HOLD = 20e-9
WINDOW = 8e-9
SETTLE = 60e-9
ATTEMPTS = 3
PROBES = ["v(xcore.vm)", "v(vring)", "v(vrep)", "v(vsink)"]


def fixture(corner, drive):
    """The core with the top level's decaps, the bias diode on vsink and the shaper's input on vp."""
    return f"""
vsupply33 supply33 0 {corner.vdd33}
rsupply33 supply33 vdd33 0.5
vdrive drive 0 {drive}
rdrive drive vg 10k
ibias vdd33 vsink 10u
xdiode vsink vsink 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xcore vdd33 0 vg vsink vring vrep vp tulip_core
xdecap1 vring 0 cap_cmim w=75e-6 l=75e-6 m=1
xdecap2 vring 0 cap_cmim w=75e-6 l=75e-6 m=1
xrepcap vrep 0 cap_cmim w=37.5e-6 l=37.5e-6 m=1
xshaper vp 0 cap_cmim w=3e-6 l=3e-6 m=1
"""


def transient(stop, name):
    listed = " ".join(PROBES)
    return f"""
.control
set num_threads=1
save {listed}
tran 5p {stop:.4e} 0 5p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {listed}
.endc
"""


def simulate(corner, name, drive, stop):
    spice.run(corner, name, fixture(corner, drive) + transient(stop, name), f"core {name}")
    return waveform.read_wrdata(corner.folder / f"{name}.txt")


def measure(data, start, end):
    vring = waveform.time_average(data["time"], data["v(vring)"], start, end)
    tone = waveform.measure_tone(data["time"], data["v(xcore.vm)"], vring / 2, start, end)
    return vring, tone


def main():
    corner = spice.Corner()

    # coarse staircase of vg
    pwl, stop = spice.staircase(SEARCH, FIRST, HOLD)
    data = simulate(corner, "search", f"pwl({pwl})", stop)
    rings = [measure(data, start, end)[0] for start, end in spice.windows(len(SEARCH), FIRST, HOLD, WINDOW)]
    print("search: vg_v vring_v")
    for drive, vring in zip(SEARCH, rings):
        print(f"  {drive:.3f} {vring:.4f}")
    if not rings[0] < TARGET < rings[-1]:
        raise waveform.WaveformError(f"vring spans {rings[0]:.3f} to {rings[-1]:.3f} V, not {TARGET:.2f} V")
    drive = float(np.interp(TARGET, rings, SEARCH))
    slope = float(np.interp(drive, SEARCH[1:], np.diff(rings) / np.diff(SEARCH)))

    # settle at the interpolated vg, and correct by the staircase slope
    for attempt in range(ATTEMPTS):
        data = simulate(corner, f"hold{attempt}", f"{drive:.5f}", SETTLE)
        vring, tone = measure(data, SETTLE - 2 * WINDOW, SETTLE)
        print(f"hold {attempt}: vg {drive:.4f} V, vring {vring:.4f} V, ring {tone.status}")
        if abs(vring - TARGET) <= TOLERANCE:
            break
        drive += (TARGET - vring) / slope
    else:
        raise waveform.WaveformError(f"vring ends {vring:.4f} V, more than {1e3 * TOLERANCE:.0f} mV from {TARGET:.2f} V")
    if tone.status != "running":
        raise waveform.WaveformError(f"the ring is stopped at vring {vring:.4f} V")

    tail = (SETTLE - 2 * WINDOW, data["time"][-1])
    print(f"measured at vg {drive:.4f} V with vring {vring:.4f} V (target {TARGET:.2f} V), "
          f"vrep {waveform.time_average(data['time'], data['v(vrep)'], *tail):.4f} V, "
          f"vsink {waveform.time_average(data['time'], data['v(vsink)'], *tail):.4f} V")
    print(f"f_high_ghz = {tone.freq_hz / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"core: {error}")
