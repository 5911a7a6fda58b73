#!/usr/bin/env python3
"""The ring alone over its supply at every corner: frequency, current and each stage's delay."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

import numpy as np

from tulipring import spice, waveform

SUPPLIES = [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
STOP = 30e-9
WINDOW = (15e-9, 30e-9)


def delay(data, source, source_edge, target, target_edge, level):
    """Mean time from each source edge to the next target edge."""
    start = waveform.crossings(data["time"], data[source], level, source_edge)
    end = waveform.crossings(data["time"], data[target], level, target_edge)
    start = start[(start >= WINDOW[0]) & (start < end[-1])] if end.size else start[:0]
    if not start.size:
        return float("nan")
    following = end[np.searchsorted(end, start, side="right")]
    return float(np.mean(following - start))


def main():
    for corner_name in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        corner = spice.standalone(corner_name, spice.ROOT / "build" / "extra" / "ring_sweep" / corner_name)
        print(f"{corner_name}: vring_v f_ghz i_ma amplifier_ps inverter1_ps inverter2_ps")
        for supply in SUPPLIES:
            name = f"ring_{round(supply * 100):03d}"
            body = f"""
vsupply33 vdd33 0 {corner.vdd33}
vring vring 0 {supply}
vrep vrep 0 {supply}
xcore vdd33 0 0 0 vring vrep vp tulip_core
.ic v(xcore.vo)=0 v(vp)=0 v(xcore.vm)=0
.control
set num_threads=1
save v(xcore.vo) v(vp) v(xcore.vm) i(vring)
tran 5p {STOP:.3e} 0 5p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(xcore.vo) v(vp) v(xcore.vm) i(vring)
.endc
"""
            spice.run(corner, name, body, f"ring alone at {supply} V")
            data = waveform.read_wrdata(corner.folder / f"{name}.txt")
            level = supply / 2
            tone = waveform.measure_tone(data["time"], data["v(xcore.vm)"], level, *WINDOW)
            current = -waveform.time_average(data["time"], data["i(vring)"], WINDOW[0], data["time"][-1]) * 1e3
            if tone.status != "running":
                print(f"  {supply:.2f} stopped {current:.3f}")
                continue
            stages = [
                (delay(data, "v(xcore.vm)", "rise", "v(xcore.vo)", "fall", level)
                 + delay(data, "v(xcore.vm)", "fall", "v(xcore.vo)", "rise", level)) / 2,
                (delay(data, "v(xcore.vo)", "fall", "v(vp)", "rise", level)
                 + delay(data, "v(xcore.vo)", "rise", "v(vp)", "fall", level)) / 2,
                (delay(data, "v(vp)", "rise", "v(xcore.vm)", "fall", level)
                 + delay(data, "v(vp)", "fall", "v(xcore.vm)", "rise", level)) / 2,
            ]
            print(f"  {supply:.2f} {tone.freq_hz / 1e9:.3f} {current:.3f} "
                  + " ".join(f"{1e12 * value:.1f}" for value in stages))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"ring_sweep: {error}")
