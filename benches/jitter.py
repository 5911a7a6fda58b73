#!/usr/bin/env python3
"""jitter: an estimate of period jitter at 1.5 GHz from .noise on the ring's delay cell."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import spice, vco, waveform

TARGET = 1.5e9
STAGES = 3
EDGES_STOP = 80e-9


def main():
    corner = spice.Corner()
    control, _ = vco.find_control(corner, TARGET)
    seeds = vco.seeds(corner, f"{control:.5f}")

    # edge rate at the delay cell's output while the ring runs, settled from the operating point
    body = vco.kick() + vco.fixture(corner, f"{control:.5f}") + vco.transient(EDGES_STOP, "edges", step="5p")
    spice.run(corner, "edges", body, "jitter edges", seeds=seeds[:1])
    data = waveform.read_wrdata(corner.folder / "edges.txt")
    time, node = data["time"], data["v(xvco.xcore.vm)"]
    late = time >= EDGES_STOP - 20e-9
    vring = waveform.time_average(time, data["v(xvco.vring)"], EDGES_STOP - 20e-9, time[-1])
    tone = waveform.measure_tone(time, node, vring / 2, EDGES_STOP - 20e-9, EDGES_STOP, full_swing=vring)
    vco.on_target("edge rate", tone.freq_hz, TARGET)
    slope = np.gradient(node, time)
    crossing = late & (np.abs(node - vring / 2) < 0.1 * vring)
    if not crossing.any():
        raise waveform.WaveformError("the ring does not run at the 1.5 GHz control voltage")
    slew = float(np.mean(np.abs(slope[crossing])))

    # inverter 2 held at its trip point by a source on its input (V+), so the ring stands still
    hold = vco.fixture(corner, f"{control:.5f}") + f"vhold xvco.vp 0 dc {vring / 2:.4f} ac 1\n"
    body = hold + f"""
.control
set num_threads=1
dc vhold 0 {vring:.4f} 0.002
let gap = v(xvco.xcore.vm) - v(xvco.vp)
meas dc trip_point when gap=0
.endc
"""
    trip = spice.figures(spice.run(corner, "trip", body, "jitter trip point", seeds=seeds),
                         ["trip_point"])["trip_point"]
    body = hold.replace(f"dc {vring / 2:.4f}", f"dc {trip:.5f}") + """
.control
set num_threads=1
noise v(xvco.xcore.vm) vhold dec 20 1e6 1e11
setplot noise2
print onoise_total
.endc
"""
    output = spice.run(corner, "noise", body, "jitter delay-cell noise", seeds=seeds)
    sigma_v = spice.figures(output, ["onoise_total"])["onoise_total"]
    edge = sigma_v / slew
    period = math.sqrt(2 * STAGES) * edge
    print(f"vctrl {control:.4f} V, vring {vring:.4f} V, edge rate {slew / 1e9:.3f} V/ns, "
          f"delay-cell output noise {sigma_v * 1e3:.3f} mV rms, {edge * 1e15:.1f} fs per edge")
    print("estimate: six independent edges a period, from .noise on inverter 2 at its trip point")
    print(f"rms_fs = {period * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"jitter: {error}")
