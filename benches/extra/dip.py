#!/usr/bin/env python3
"""vdd33 dip to 1.5 V for 1 us with en held high: the VCO must run again at its old frequency, at every corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

import numpy as np

from tulipring import spice, vco, waveform

CONTROL = 1.0
DIP_LEVEL = 1.5
# vring still creeps for about 300 ns after the operating point at ss_cold, so the reference waits for it
DIP_AT = 500e-9
DIP_EDGE = 10e-9
DIP_LENGTH = 1e-6
AFTER = 800e-9
BEFORE_WINDOW = (400e-9, 500e-9)
AFTER_WINDOW = 100e-9
TOLERANCE = 0.02


def recovery(time, trace, level, period, t_back):
    """Time after t_back from which every period stays within TOLERANCE of the period before the dip."""
    rises = waveform.crossings(time, trace, level, "rise")
    rises = rises[rises >= t_back]
    if len(rises) < 2:
        return None
    off = np.flatnonzero(np.abs(np.diff(rises) / period - 1) > TOLERANCE)
    first = 0 if not off.size else off[-1] + 1
    return float(rises[first] - t_back)


def run_corner(corner_name):
    corner = spice.standalone(corner_name, spice.ROOT / "build" / "extra" / "dip" / corner_name)
    nominal = corner.vdd33
    t_low = DIP_AT + DIP_EDGE
    t_back = t_low + DIP_LENGTH + DIP_EDGE
    stop = t_back + AFTER
    supply = (f"pwl(0 {nominal} {DIP_AT:.4e} {nominal} {t_low:.4e} {DIP_LEVEL} "
              f"{t_low + DIP_LENGTH:.4e} {DIP_LEVEL} {t_back:.4e} {nominal})")
    probes = vco.PROBES + ["v(vdd33)"]
    body = vco.fixture(corner, CONTROL, vdd33=supply) + vco.transient(stop, "dip", probes, step="10p")
    spice.run(corner, "dip", body, f"vdd33 dip, {corner_name}", seeds=vco.seeds(corner, CONTROL))
    data = waveform.read_wrdata(corner.folder / "dip.txt")
    time = data["time"]

    # ring and clock before the dip and at the end of the run
    vring = waveform.time_average(time, data["v(xvco.vring)"], *BEFORE_WINDOW)
    traces = {"ring": (data["v(xvco.xcore.vm)"], vring / 2, vring), "clk": (data["v(clk)"], corner.vdd / 2, corner.vdd)}
    passed, worst_recovery = True, 0.0
    for label, (trace, level, swing) in traces.items():
        old = waveform.measure_tone(time, trace, level, *BEFORE_WINDOW, full_swing=swing)
        new = waveform.measure_tone(time, trace, level, stop - AFTER_WINDOW, stop, full_swing=swing)
        if old.status != "running":
            raise waveform.WaveformError(f"{corner_name}: {label} is not running before the dip")
        error = new.freq_hz / old.freq_hz - 1 if new.status == "running" else -1.0
        settle = recovery(time, trace, level, 1 / old.freq_hz, t_back) if new.status == "running" else None
        ok = new.status == "running" and abs(error) <= TOLERANCE and settle is not None
        passed &= ok
        if settle is not None:
            worst_recovery = max(worst_recovery, settle)
        recovered = f"{settle * 1e9:.1f} ns" if settle is not None else "never"
        print(f"{corner_name} {label}: {old.freq_hz / 1e9:.4f} GHz before, {new.freq_hz / 1e9:.4f} GHz after "
              f"({100 * error:+.2f} %), recovered {recovered} after vdd33 returns: {'pass' if ok else 'FAIL'}")
    low = (time >= t_low) & (time <= t_low + DIP_LENGTH)
    print(f"{corner_name}: vdd33 {np.min(data['v(vdd33)'][low]):.3f} V in the dip, vsink "
          f"{np.min(data['v(xvco.vsink)'][low]):.3f} V at its lowest, {waveform.time_average(time, data['v(xvco.vsink)'], stop - AFTER_WINDOW, time[-1]):.3f} V at the end")
    return passed, worst_recovery


def main(corners):
    results = {name: run_corner(name) for name in corners}
    for name, (passed, settle) in results.items():
        print(f"{name}: t_recover_ns = {settle * 1e9:.1f} ({'pass' if passed else 'FAIL'})")
    return 0 if all(passed for passed, _ in results.values()) else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:] or ["tt", "ss_cold", "ss_hot", "ff_hot"]))
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"dip: {error}")
