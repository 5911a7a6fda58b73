#!/usr/bin/env python3
"""clamp: highest ring supply over enable, with the ring stalled, and with vctrl at the 3.3 V rail."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import spice, vco, waveform

EDGE = 100e-12
EN_RISE = 2e-9
# vring peaks within 100 ns of enable at tt (140 ns at ss_cold), and the ring's 10 ps steps make the running
# case the costly one, while the stalled cases take 100 ps steps and run on as vclamp creeps up its last mV
ENABLE_STOP = 200e-9
STALLED_STOP = 250e-9
# a peak this close to the end of a shortened run with the ring running may still be rising, so such a run fails
TOO_LATE = 20e-9
# from its operating point the running ring lifts vring to its peak within 40 ns at tt and 55 ns at ss_cold
RAIL_STOP = 80e-9
DISABLE_AT = 5e-9
DISABLE_READ = 1e-6

# V+ held at vring stops the ring with no current drawn from vring (inverter 1's PMOS has no drain-source
# voltage), which leaves the main follower with only the sink and leakage, the worst case for the clamp.
STALL = "estall xvco.vp 0 xvco.vring 0 1\n"


def case(corner, name, control, enable=None, stalled=False, stop=None):
    stop = stop or (STALLED_STOP if stalled else ENABLE_STOP)
    probes = vco.PROBES + ["v(xvco.vclamp)"]
    circuit = lambda level: vco.fixture(corner, level, enable=enable) + (STALL if stalled else "")
    # a stalled ring leaves only the slow supply nodes, which need no 10 ps steps
    body = circuit(control) + vco.transient(stop, name, probes, step="100p" if stalled else "10p")
    spice.run(corner, name, body, f"clamp {name}", seeds=vco.seeds(corner, control, circuit, vco.SEED_LEVELS))
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    time, vring, vrep, vclamp = data["time"], data["v(xvco.vring)"], data["v(xvco.vrep)"], data["v(xvco.vclamp)"]
    peak, clamp_peak = int(np.argmax(vring)), int(np.argmax(vclamp))
    tail = (time[-1] - 20e-9, time[-1])
    final, final_clamp = (waveform.time_average(time, trace, *tail) for trace in (vring, vclamp))
    print(f"{name}: vring peak {vring[peak]:.4f} V at {time[peak] * 1e9:.1f} ns, vclamp peak "
          f"{vclamp[clamp_peak]:.4f} V at {time[clamp_peak] * 1e9:.1f} ns, final vring {final:.4f} V, "
          f"vclamp {final_clamp:.4f} V, vring - vrep {1e3 * waveform.time_average(time, vring - vrep, *tail):+.1f} mV")
    if not stalled and time[peak] > stop - TOO_LATE:
        raise waveform.WaveformError(f"{name}: vring peaks {(stop - time[peak]) * 1e9:.1f} ns before the end of "
                                     f"the run, so it may still be rising")
    return float(vring[peak])


def main():
    corner = spice.Corner()
    rail = corner.vdd33
    enable = f"pwl(0 0 {EN_RISE:.4e} 0 {EN_RISE + EDGE:.4e} {corner.vdd})"
    peaks = [
        case(corner, "enable", 1.3, enable),
        case(corner, "enable_stalled", 1.3, enable, stalled=True),
        case(corner, "rail", rail, stop=RAIL_STOP),
        case(corner, "rail_stalled", rail, stalled=True, stop=RAIL_STOP),
        case(corner, "rail_enable_stalled", rail, enable, stalled=True),
    ]

    # disable from 1.3 V: the ring supply must be empty 1 us later
    name = "disable"
    enable = f"pwl(0 {corner.vdd} {DISABLE_AT:.4e} {corner.vdd} {DISABLE_AT + EDGE:.4e} 0)"
    stop = DISABLE_AT + DISABLE_READ + 5e-9
    body = vco.fixture(corner, 1.3, enable=enable) + vco.transient(stop, name, step="500p")
    circuit = lambda level: vco.fixture(corner, level, enable=enable)
    spice.run(corner, name, body, "clamp disable", seeds=vco.seeds(corner, 1.3, circuit, vco.SEED_LEVELS))
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    after = data["time"] <= DISABLE_AT + DISABLE_READ
    print(f"disable: vring {data['v(xvco.vring)'][after][-1] * 1e3:.2f} mV and vrep "
          f"{data['v(xvco.vrep)'][after][-1] * 1e3:.2f} mV, 1 us after en falls")

    print(f"vring_max_v = {max(peaks):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"clamp: {error}")
