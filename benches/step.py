#!/usr/bin/env python3
"""step: the regulator's response to a small vctrl step with the ring running at 1.0, 1.5 and 2.0 GHz."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import spice, vco, waveform
from tulipring.loopgain import margin_from_overshoot

TARGETS = [1.0e9, 1.5e9, 2.0e9]
STEP = 0.01
SETTLE = 80e-9
WATCH = 60e-9
WINDOW = 10e-9
# ripple at the ring frequency is averaged out over whole periods spanning about 2 ns
AVERAGE = 2e-9
SAMPLE = 5e-12
PASSES = 3
# each pass aims well inside the 2 % that a figure allows
AIM = 0.005


def averaged(time, trace, period):
    grid = np.arange(time[0], time[-1], SAMPLE)
    values = np.interp(grid, time, trace)
    count = max(1, int(round(max(1, round(AVERAGE / period)) * period / SAMPLE)))
    kernel = np.ones(count) / count
    return grid, np.convolve(values, kernel, mode="same")


def response(time, trace, period, t_step):
    grid, smooth = averaged(time, trace, period)
    before = (grid >= t_step - WINDOW) & (grid < t_step)
    after = (grid >= t_step + WATCH - WINDOW) & (grid < t_step + WATCH - AVERAGE)
    watch = (grid >= t_step) & (grid < t_step + WATCH - AVERAGE)
    initial, final = float(smooth[before].mean()), float(smooth[after].mean())
    size = final - initial
    if abs(size) < 0.2 * STEP:
        raise waveform.WaveformError(f"the response to a {STEP * 1e3:.0f} mV step is only {size * 1e3:.2f} mV")
    overshoot = max(0.0, float(np.max((smooth[watch] - final) / size)))
    outside = np.flatnonzero(np.abs(smooth[watch] - final) > 0.05 * abs(size))
    settle = float(grid[watch][outside[-1]] - t_step) if outside.size else 0.0
    return size, overshoot, settle


def run(corner, name, controls):
    """One run from the operating point at the first level, walking up through the rest, since rising levels
    settle fast."""
    pwl, t_now, steps = [], 0.0, []
    for control in controls:
        pwl += [f"{t_now + 1e-9:.4e} {control:.5f}", f"{t_now + 1e-9 + SETTLE:.4e} {control:.5f}",
                f"{t_now + 1.1e-9 + SETTLE:.4e} {control + STEP:.5f}"]
        steps.append(t_now + 1.05e-9 + SETTLE)
        t_now += 1.1e-9 + SETTLE + WATCH
        pwl.append(f"{t_now:.4e} {control + STEP:.5f}")
    pwl.insert(0, f"0 {controls[0]:.5f}")
    body = vco.kick() + vco.fixture(corner, f"pwl({' '.join(pwl)})") + \
        vco.transient(t_now, name, step="10p")
    spice.run(corner, name, body, f"step {name}", seeds=vco.seeds(corner, f"{controls[0]:.5f}"))
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    time, node, vring = data["time"], data["v(xvco.xcore.vm)"], data["v(xvco.vring)"]

    results = []
    for control, t_step in zip(controls, steps):
        level = waveform.time_average(time, vring, t_step - WINDOW, t_step)
        before = waveform.measure_tone(time, node, level / 2, t_step - WINDOW, t_step, full_swing=level)
        after = waveform.measure_tone(time, node, level / 2, t_step + WATCH - WINDOW, t_step + WATCH,
                                      full_swing=level)
        if before.status != "running" or after.status != "running":
            raise waveform.WaveformError(f"{name}: the ring is stopped around vctrl {control:.4f} V")
        size, overshoot, settle = response(time, vring, 1 / before.freq_hz, t_step)
        _, rep_overshoot, _ = response(time, data["v(xvco.vrep)"], 1 / before.freq_hz, t_step)
        gain = (after.freq_hz - before.freq_hz) / STEP
        results.append(dict(control=control, freq=before.freq_hz, gain=gain, size=size, overshoot=overshoot,
                            settle=settle, rep_overshoot=rep_overshoot))
    return results


def main():
    corner = spice.Corner()
    points = vco.staircase(corner, "search", vco.SEARCH, 30e-9, 20e-9, 8e-9, lead=False)
    vco.report(points, "search")
    controls = []
    for target in TARGETS:
        for upper, lower in zip(points, points[1:]):
            f_upper, f_lower = upper["ring"].freq_hz, lower["ring"].freq_hz
            if lower["ring"].status == "running" and f_lower <= target <= f_upper:
                controls.append(lower["vctrl"] + (target - f_lower) * (upper["vctrl"] - lower["vctrl"])
                                / (f_upper - f_lower))
                break
        else:
            raise waveform.WaveformError(f"the search staircase does not reach {target / 1e9:.3g} GHz")

    # the three levels run side by side, each from its own operating point; a further pass moves a level that
    # is off its aim by the local gain that its own step measured
    def settle(index):
        control = controls[index]
        for number in range(PASSES):
            result, = run(corner, f"step{index}_pass{number}", [control])
            if abs(result["freq"] / TARGETS[index] - 1) <= AIM:
                break
            control = result["control"] + (TARGETS[index] - result["freq"]) / result["gain"]
        return result

    with ThreadPoolExecutor(len(TARGETS)) as pool:
        results = list(pool.map(settle, range(len(TARGETS))))

    margins = []
    for result, target in zip(results, TARGETS):
        pm = margin_from_overshoot(result["overshoot"])
        margins.append(pm)
        print(f"step of {STEP * 1e3:.0f} mV at vctrl {result['control']:.4f} V: vring moved {result['size'] * 1e3:.2f} mV, "
              f"overshoot {100 * result['overshoot']:.1f} % (vrep {100 * result['rep_overshoot']:.1f} %), "
              f"settled to 5 % in {result['settle'] * 1e9:.1f} ns, gain {result['gain'] / 1e9:.2f} GHz/V, "
              f"margin of a two-pole loop with that overshoot {pm:.1f} deg")
        vco.on_target(f"step at {target / 1e9:.1f} GHz", result["freq"], target)
    print(f"overshoot_pct = {100 * max(result['overshoot'] for result in results):.2f}")
    print(f"settle_ns = {1e9 * max(result['settle'] for result in results):.2f}")
    print(f"pm_deg = {min(margins):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"step: {error}")
