#!/usr/bin/env python3
"""jitter: period jitter at 1.5 GHz, estimated from .noise on the delay cell and from seeded transient noise."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import spice, vco, waveform

TARGET = 1.5e9
STAGES = 3
EDGES_STOP = 80e-9

# transient noise: sources held for HOLD, switched on at EDGES_STOP, sized over BAND
HOLD = 20e-12
SEED = 1
PERIODS = 200
NOISE_STOP = EDGES_STOP + (PERIODS + 6) / TARGET
QUIET_START = 50e-9
BAND = (TARGET / 10, 10 * TARGET)
# 1 F on vring shorts the regulator's noise at every analysed frequency and leaves its operating point alone
SHORT_VRING = "cshort xvco.vring 0 1\n"

# ring node, the stage driving it, and the held nodes that set that stage at its trip point
VO, VP, VM = vco.RING
NODES = {
    VO: ("amplifier", (VP, VM)),
    VP: ("inverter 1", (VO,)),
    VM: ("inverter 2", (VP,)),
}


def sizing_deck(corner, control, node, held, trip=None):
    """A deck that puts the held nodes at the trip point (swept for, unless given) and writes the input
    current noise density at `node`."""
    lines = vco.fixture(corner, f"{control:.5f}") + SHORT_VRING
    names = [f"vhold{index}" for index in range(len(held))]
    start = trip if trip is not None else control / 2
    lines += "".join(f"{name} {net} 0 dc {start:.5f}\n" for name, net in zip(names, held))
    lines += f"iprobe 0 {node} dc 0 ac 1\n.control\nset num_threads=1\n"
    if trip is None:
        lines += f"""dc {names[0]} 0 {control:.4f} 0.002
let gap = v({node}) - v({held[0]})
meas dc trip when gap=0
alter {names[0]} dc = $&trip
"""
    return lines + f"""noise v({node}) iprobe dec 20 1e6 1e11
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {density_file(node)} inoise_spectrum
.endc
"""


def density_file(node):
    return f"density_{node.split('.')[-1]}.txt"


def node_densities(corner, control, seeds):
    """Current noise density at each ring node from its own stage, over BAND (A per root hertz).

    Each node's driving stage is held at its trip point and the regulator's noise is shorted. The output
    noise at the node divided by its transimpedance, which .noise gives as the input noise of a current
    probe there, is the stages' current noise on that node, its loads' gate noise included.
    """
    densities, trips = {}, {}
    # inverter 2 first, because its trip point also balances the amplifier
    for node in (VM, VP, VO):
        stage, held = NODES[node]
        trip = trips.get(held[0])
        name = f"size_{node.split('.')[-1]}"
        output = spice.run(corner, name, sizing_deck(corner, control, node, held, trip), f"jitter {stage} noise",
                           seeds=seeds)
        if trip is None:
            trip = spice.figures(output, ["trip"])["trip"]
            trips[held[0]] = trip
        data = waveform.read_wrdata(corner.folder / density_file(node))
        freq, density = data["frequency"], data["inoise_spectrum"]
        densities[node] = waveform.band_density(freq, density, *BAND)
        low, high, flicker = np.interp(np.log([BAND[0], BAND[1], 1e6]), np.log(freq), density) * 1e12
        sigma = waveform.held_sigma(densities[node], HOLD, *BAND)
        print(f"{node}: {stage} held at {trip:.4f} V, {densities[node] * 1e12:.3f} pA/rtHz over the band "
              f"({low:.3f} at {BAND[0] / 1e9:.2f} GHz, {high:.3f} at {BAND[1] / 1e9:.1f} GHz, "
              f"{flicker:.3f} at 1 MHz), source {sigma * 1e6:.4f} uA rms")
    return densities


def noise_sources(densities):
    """trrandom sources of unit deviation, scaled into each ring node from EDGES_STOP on."""
    lines = ""
    for node, density in densities.items():
        label = node.split(".")[-1]
        sigma = waveform.held_sigma(density, HOLD, *BAND)
        lines += (f"vrandom_{label} random_{label} 0 dc 0 trrandom(2 {HOLD:.3e} 0 1 0)\n"
                  f"brandom_{label} 0 {node} i = {sigma:.5e} * v(random_{label}) * u(time - {EDGES_STOP:.4e})\n")
    return lines


def main():
    corner = spice.Corner()
    control, _ = vco.find_control(corner, TARGET)
    seeds = vco.seeds(corner, f"{control:.5f}")
    densities = node_densities(corner, control, seeds)

    # one run from the operating point: quiet until EDGES_STOP, then with the ring nodes' noise
    # The sources run from the start, because a delayed trrandom never starts, so the quiet part has the
    # same breakpoints and time steps as the noisy part. Times are written with 16 digits, because the
    # kick's corners fall on the sources' breakpoints and leave time points closer than 11 digits resolve.
    probes = "v(xvco.xcore.vm) v(xvco.vring)"
    body = vco.kick() + vco.fixture(corner, f"{control:.5f}") + noise_sources(densities) + f"""
.option reltol=1e-4
.control
set num_threads=1
setseed {SEED}
save {probes}
tran 5p {NOISE_STOP:.4e} 0 {HOLD:.3e}
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata edges.txt {probes}
.endc
"""
    spice.run(corner, "edges", body, "jitter edges and transient noise", seeds=seeds[:1])
    data = waveform.read_wrdata(corner.folder / "edges.txt")
    time, node = data["time"], data["v(xvco.xcore.vm)"]

    # edge rate at the delay cell's output in the quiet part, settled from the operating point
    late = (time >= EDGES_STOP - 20e-9) & (time <= EDGES_STOP)
    vring = waveform.time_average(time, data["v(xvco.vring)"], EDGES_STOP - 20e-9, EDGES_STOP)
    tone = waveform.measure_tone(time, node, vring / 2, EDGES_STOP - 20e-9, EDGES_STOP, full_swing=vring)
    vco.on_target("edge rate", tone.freq_hz, TARGET)
    slope = np.gradient(node, time)
    crossing = late & (np.abs(node - vring / 2) < 0.1 * vring)
    if not crossing.any():
        raise waveform.WaveformError("the ring does not run at the 1.5 GHz control voltage")
    slew = float(np.mean(np.abs(slope[crossing])))

    # period jitter of the same run, quiet and noisy
    quiet = waveform.period_jitter(time, node, vring / 2, QUIET_START, EDGES_STOP)
    noisy = waveform.period_jitter(time, node, vring / 2, EDGES_STOP, NOISE_STOP, min_periods=PERIODS)
    vco.on_target("transient noise run", 1 / noisy.period_s, TARGET)
    transient = math.sqrt(max(noisy.rms_s ** 2 - quiet.rms_s ** 2, 0.0))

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
    print(f"transient: sources held {HOLD * 1e12:.0f} ps, seed {SEED}; quiet {quiet.rms_s * 1e15:.1f} fs rms over "
          f"{quiet.periods} periods from {QUIET_START * 1e9:.0f} ns, noisy {noisy.rms_s * 1e15:.1f} fs rms over "
          f"{noisy.periods} periods from {EDGES_STOP * 1e9:.0f} ns")
    print("estimate from .noise: six independent edges a period, from inverter 2 at its trip point, "
          "the regulator's noise on vring included")
    print(f"estimate from transient noise: the device current noise on the three ring nodes, white over "
          f"{BAND[0] / 1e9:.2f} to {BAND[1] / 1e9:.0f} GHz, the regulator's noise not included")
    print(f"noise_rms_fs = {period * 1e15:.2f}")
    print(f"transient_rms_fs = {transient * 1e15:.2f}")
    print(f"rms_fs = {max(period, transient) * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"jitter: {error}")
