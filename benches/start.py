#!/usr/bin/env python3
"""start: enable to steady oscillation, cold, after a quick re-enable, and from both forced ring states."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import spice, vco, waveform

EDGE = 100e-12
EN_RISE = 2e-9
# the slowest start seen is 123 ns (ss_cold) from enable and 29 ns from a forced state, and each run goes
# on long enough after it to show the clock steady
COLD_STOP = 220e-9
STATE_STOP = 60e-9
REENABLE_FROM = 1.25
FORCE_TOLERANCE = 0.05
# below the lowest clamp level, so that a forced node never feeds the ring supply
FORCE_HIGH = 1.15
REENABLE_OFF = (2e-9, 100e-9)
LOW_TARGET = 1.0e9
# the settled levels along the start chain are read over the last FINAL of a run
FINAL = 20e-9

# Table 1 of the differential-amplifier ring: state 1 is V+ V- Vo = H H L, state 2 is L L H
STATES = {"state1": dict(vp=1, vm=1, vo=0), "state2": dict(vp=0, vm=0, vo=1)}


def steady_time(time, clock, level, t_from, period=None, tolerance=0.05, count=5):
    """Time of the first clock rise after t_from from which every period is within tolerance of `period`.

    Without a period, the mean of the last `count` periods of the run stands in for it.
    """
    rises = waveform.crossings(time, clock, level, "rise")
    rises = rises[rises >= t_from]
    if len(rises) < count + 1:
        return None
    periods = np.diff(rises)
    final = period if period else np.mean(periods[-count:])
    bad = np.flatnonzero(np.abs(periods / final - 1) > tolerance)
    first = 0 if not bad.size else bad[-1] + 1
    if len(periods) - first < count:
        return None
    return float(rises[first])


def chain(data, corner, t_en):
    """Times along the start-up chain, from en, for the record."""
    time = data["time"]

    def first_above(name, fraction):
        trace = data[name]
        final = waveform.time_average(time, trace, time[-1] - FINAL, time[-1])
        above = np.flatnonzero((time > t_en) & (trace >= fraction * final))
        return (time[above[0]] - t_en) * 1e9 if above.size else float("nan")

    vring = data["v(xvco.vring)"]
    final = waveform.time_average(time, vring, time[-1] - FINAL, time[-1])
    outside = np.flatnonzero(np.abs(vring - final) > 0.02 * final)
    settled = (time[outside[-1]] - t_en) * 1e9 if outside.size else 0.0
    edges = waveform.crossings(time, data["v(xvco.xcore.vm)"], final / 2, "rise")
    edges = edges[edges > t_en]
    return (f"en33 {first_above('v(xvco.en33)', 0.5):.1f} ns, vsink 90 % {first_above('v(xvco.vsink)', 0.9):.1f} ns, "
            f"vring settled {settled:.1f} ns, first ring edge "
            f"{(edges[0] - t_en) * 1e9 if edges.size else float('nan'):.1f} ns")


def final_frequency(time, clock, level, stop, count=5):
    rises = waveform.crossings(time, clock, level, "rise")
    rises = rises[rises <= stop]
    if len(rises) < count + 1:
        return 0.0
    return count / (rises[-1] - rises[-1 - count])


def enable_case(corner, name, enable, control, t_en, stop, target):
    probes = vco.PROBES + ["v(xvco.en33)", "v(xvco.vsink)"]
    body = vco.fixture(corner, control, enable=enable) + vco.transient(stop, name, probes, step="10p")
    spice.run(corner, name, body, f"start {name}")
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    steady = steady_time(data["time"], data["v(clk)"], corner.vdd / 2, t_en, 1 / target if target else None)
    t_osc = (steady - t_en) * 1e9 if steady is not None else (stop - t_en) * 1e9
    note = "" if steady is not None else " (not steady by the end of the run: a lower bound)"
    freq = final_frequency(data["time"], data["v(clk)"], corner.vdd / 2, stop)
    print(f"{name}: t_osc {t_osc:.1f} ns{note}, clk {freq / 1e9:.4f} GHz at the end "
          f"(steady means every period within 5 % of {'the target' if target else 'the last five'}); "
          f"{chain(data, corner, t_en)}")
    if steady is None:
        raise waveform.WaveformError(f"{name}: the clock is not steady within the run, so its start time is unknown")
    return t_osc


def state_case(corner, name, state, control, target):
    high = min(control, FORCE_HIGH)
    nodes = {"vo": vco.RING[0], "vp": vco.RING[1], "vm": vco.RING[2]}
    force = " ".join(f"v({nodes[key]})={high * bit:.3f}" for key, bit in state.items())
    probes = vco.PROBES + [f"v({node})" for node in vco.RING]
    body = vco.fixture(corner, control) + f".ic {force}\n" + vco.transient(STATE_STOP, name, probes, step="10p")
    spice.run(corner, name, body, f"start {name}", seeds=vco.seeds(corner, control))
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    time = data["time"]
    vring = float(data["v(xvco.vring)"][0])
    read = {key: float(data[f"v({nodes[key]})"][0]) for key in state}
    for key, bit in state.items():
        if abs(read[key] - bit * high) > FORCE_TOLERANCE:
            raise waveform.WaveformError(f"{name}: {key} is {read[key]:.3f} V at release, "
                                         f"not at its forced level {bit * high:.3f} V")
    steady = steady_time(time, data["v(clk)"], corner.vdd / 2, 0.0, 1 / target if target else None)
    t_osc = steady * 1e9 if steady is not None else STATE_STOP * 1e9
    note = "" if steady is not None else " (not steady by the end of the run: a lower bound)"
    freq = final_frequency(time, data["v(clk)"], corner.vdd / 2, STATE_STOP)
    held = ", ".join(f"{key} {value:.3f} V" for key, value in read.items())
    print(f"{name}: t_osc {t_osc:.1f} ns{note}, clk {freq / 1e9:.4f} GHz at the end; at release {held}, "
          f"vring {vring:.3f} V")
    # a run shorter than the limit would otherwise pass on its lower bound
    if steady is None:
        raise waveform.WaveformError(f"{name}: the clock is not steady within the run, so its start time is unknown")
    return t_osc


def main():
    corner = spice.Corner()
    low, gain = vco.find_control(corner, LOW_TARGET)

    enable = f"pwl(0 0 {EN_RISE:.4e} 0 {EN_RISE + EDGE:.4e} {corner.vdd})"
    results = []
    # at 1.3 V there is no frequency target: vring sits at the clamp level
    for control, target in ((low, LOW_TARGET), (vco.START, None)):
        label = f"{round(control * 1000):04d}"
        results.append(enable_case(corner, f"cold_{label}", enable, control, EN_RISE + EDGE / 2, COLD_STOP,
                                   target))
        for state_name, state in STATES.items():
            results.append(state_case(corner, f"{state_name}_{label}", state, control, target))

    # disable while running high, move vctrl to the 1.0 GHz point, and enable again soon after
    off, on = REENABLE_OFF
    enable = (f"pwl(0 {corner.vdd} {off:.4e} {corner.vdd} {off + EDGE:.4e} 0 {on:.4e} 0 "
              f"{on + EDGE:.4e} {corner.vdd})")
    control = f"pwl(0 {REENABLE_FROM} {off + 2e-9:.4e} {REENABLE_FROM} {off + 3e-9:.4e} {low:.4f})"
    results.append(enable_case(corner, "reenable", enable, control, on + EDGE / 2, on + COLD_STOP, LOW_TARGET))

    print(f"t_osc_ns = {max(results):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"start: {error}")
