#!/usr/bin/env python3
"""model: the Verilog-A model fitted to block simulations at this corner, against the whole VCO's tuning curve."""

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import fit, spice, vco, waveform

# control levels of the reference curve and of the model's
LEVELS = [round(0.4 + 0.1 * index, 2) for index in range(10)]
CURVE_STOP = 56e-9
CURVE_WINDOW = 10e-9
# above the band the levels cost the most, so there only every other one from the top is simulated
CURVE_SPARSE = 2.0e9
# levels that the blocks put below this, or stopped, run longer and are read over a longer window, which
# holds eight cycles at 0.2 GHz, since 10 ns windows read a clock under about 0.3 GHz as stopped
CURVE_BOTTOM = (0.5e9, 100e-9, 40e-9)
# At the bottom of the control range the ring relaxes at a few MHz, too slowly for any affordable window. A
# level read with too few cycles counts as stopped only where the ring node moves by less than this share
# of vring over the window; otherwise it is running, unread.
AT_REST = 0.01

# the ring alone, its supply walked down from the top in steps, then in a ramp of 2.5 mV/ns to below where
# it stops at every corner, since a window of a few ns holds too few of its cycles there
RING_LEVELS = [round(1.3 - 0.05 * index, 3) for index in range(11)]
RING_FIRST = 15e-9
RING_HOLD = 12e-9
RING_WINDOW = 8e-9
RING_RAMP = (0.2, 240e-9)
RING_BIN = 0.01
# the ring's last cycle must come this far above the end of the ramp
RING_MARGIN = 0.05
# the model's ring stops where the ramp falls through this frequency
RING_FLOOR = 0.25e9

REGULATOR_SWEEP = (0.4, 1.3, 0.01)
REGULATOR_CENTER = 0.85
RING_CENTER = 0.9
RING_DEGREE = 5
RAIL = (3.0, 3.6)
RAIL_STEP = 0.1

# the supply tone and the regulator's step are taken at the control level for this frequency
TARGET = 1.5e9
TONE_AMPLITUDE = 0.02
TONE_FREQ = 50e6
TONE_START = 35e-9
TONE_STOP = 85e-9
STEP = 0.01
STEP_AT = TONE_STOP
STEP_STOP = 115e-9

MODEL = "build/model/tulip_vco.osdi"
MODEL_FIRST = 40e-9
MODEL_HOLD = 80e-9
MODEL_WINDOW = 20e-9
SPUR_SETTLE = 20e-9
SPUR_RECORD = 400e-9


def save(name, probes, stop, step="10p"):
    return vco.transient(stop, name, probes=probes, step=step)


# block simulations

def regulator_sweeps(corner):
    """vring against vctrl at the operating point, at three levels of vdd33, in one deck."""
    levels = {"nominal": corner.vdd33, "low": max(RAIL[0], corner.vdd33 - RAIL_STEP),
              "high": min(RAIL[1], corner.vdd33 + RAIL_STEP)}
    start, stop, step = REGULATOR_SWEEP
    lines = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(xvco.vring) v(vdd33)"]
    for label, vdd33 in levels.items():
        lines += [f"alter vsupply33 {vdd33:.4f}", f"dc vcontrol {start} {stop} {step}",
                  f"wrdata regulator_{label}.txt v(xvco.vring) v(vdd33)"]
    lines += [".endc", ""]
    spice.run(corner, "regulator", vco.fixture(corner, "1.3") + "\n".join(lines), "regulator at its operating points")
    sweeps = {}
    for label in levels:
        data = waveform.read_wrdata(corner.folder / f"regulator_{label}.txt")
        sweeps[label] = (data["v-sweep"], data["v(xvco.vring)"], data["v(vdd33)"])
    expected = int(round((stop - start) / step)) + 1
    for label, (vctrl, _, _) in sweeps.items():
        if vctrl.size != expected:
            raise waveform.WaveformError(f"the regulator's sweep at {label} vdd33 has {vctrl.size} points "
                                         f"of {expected}")
    return sweeps


def ring_block(corner):
    """The core's ring with its supply and the replica's driven through 0.5 and 4 Ohm, the followers off,
    loaded by the decaps, the shaper, the buffer and the clock load as in the VCO."""
    pwl, stop = spice.staircase(RING_LEVELS, RING_FIRST, RING_HOLD)
    ramp_start = stop
    stop += RING_RAMP[1]
    pwl += f" {stop:.4e} {RING_RAMP[0]:.4f}"
    body = f"""
vsupply33 vdd33 0 {corner.vdd33}
vsupply supply 0 {corner.vdd}
rsupply supply vdd 0.5
vforce force 0 pwl({pwl})
rforce force vring 0.5
rforcerep force vrep 4
xdecap1 vring 0 cap_cmim w=75e-6 l=75e-6 m=1
xdecap2 vring 0 cap_cmim w=75e-6 l=75e-6 m=1
xrepcap vrep 0 cap_cmim w=37.5e-6 l=37.5e-6 m=1
xcore vdd33 0 0 0 vring vrep vp tulip_core
xshaper vdd 0 vp shaped tulip_shaper
xbuffer vdd 0 shaped clk tulip_buffer
cload clk 0 100f
{vco.kick("vp")}""" + save("ring", ["v(xcore.vm)", "v(vring)"], stop)
    spice.run(corner, "ring", body, "ring alone over its supply")
    data = waveform.read_wrdata(corner.folder / "ring.txt")
    points = []
    for level, (start, end) in zip(RING_LEVELS, spice.windows(len(RING_LEVELS), RING_FIRST, RING_HOLD,
                                                              RING_WINDOW)):
        vring = waveform.time_average(data["time"], data["v(vring)"], start, end)
        tone = waveform.measure_tone(data["time"], data["v(xcore.vm)"], vring / 2, start, end, full_swing=vring)
        points.append((vring, tone))

    # the ramp: cycle frequencies against the supply averaged over each cycle, in RING_BIN bins
    t = data["time"]
    rises = waveform.crossings(t, data["v(xcore.vm)"] - data["v(vring)"] / 2, 0.0, "rise")
    rises = rises[rises >= ramp_start]
    if rises.size < 3:
        raise waveform.WaveformError(f"the ring makes {rises.size} cycles on the supply ramp")
    last = float(np.interp(rises[-1], t, data["v(vring)"]))
    if last < RING_RAMP[0] + RING_MARGIN:
        raise waveform.WaveformError(f"the ring alone still runs at {last:.3f} V, near the end of its ramp")
    grid = np.linspace(rises[0], rises[-1], 100001)
    trace = np.interp(grid, t, data["v(vring)"])
    cumulative = np.concatenate([[0.0], np.cumsum((trace[1:] + trace[:-1]) / 2 * np.diff(grid))])
    supplies = np.diff(np.interp(rises, grid, cumulative)) / np.diff(rises)
    ramp = fit.binned(supplies, 1 / np.diff(rises), RING_BIN)
    return points, ramp, float(supplies[-1])


def whole_level(corner, control, stop, window):
    """The whole VCO from its own operating point at one control level: ring and clock over the last
    `window`, settled because the regulator starts from its operating point."""
    name = f"curve_{round(control * 1000):04d}"
    body = (vco.kick() if control != vco.START else "") + vco.fixture(corner, f"{control:.4f}") + \
        save(name, ["v(xvco.xcore.vm)", "v(clk)", "v(xvco.vring)"], stop)
    spice.run(corner, name, body, f"whole VCO at vctrl {control:.3f} V", seeds=vco.seeds(corner, control))
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    start, end = stop - window, stop
    vring = waveform.time_average(data["time"], data["v(xvco.vring)"], start, min(end, data["time"][-1]))
    ring = waveform.measure_tone(data["time"], data["v(xvco.xcore.vm)"], vring / 2, start, end, full_swing=vring)
    clock = waveform.measure_tone(data["time"], data["v(clk)"], corner.vdd / 2, start, end, full_swing=corner.vdd)
    inside = data["time"] >= start
    moving = float(np.ptp(data["v(xvco.xcore.vm)"][inside]))
    return dict(vctrl=control, vring=vring, ring=ring, clock=clock, window=(start, end), moving=moving)


def twin_run(corner, control, name):
    """One of two runs from the same operating point: "tone" has the vdd33 tone from the start, and its twin
    "step" has none and steps vctrl by STEP once the tone run has ended.

    The ring's start leaves vring settling for some 100 ns, which moves the frequency by more than the
    tone does, so the tone is read from the difference of the twins' cycle frequencies.
    """
    if name == "tone":
        supply = f"dc {corner.vdd33} sin({corner.vdd33} {TONE_AMPLITUDE} {TONE_FREQ:.4e} 0)"
        circuit = lambda level: vco.fixture(corner, level, vdd33=supply)
        source, stop = f"{control:.5f}", TONE_STOP
    else:
        circuit = lambda level: vco.fixture(corner, level)
        source = f"pwl(0 {control:.5f} {STEP_AT:.4e} {control:.5f} {STEP_AT + 1e-10:.4e} {control + STEP:.5f})"
        stop = STEP_STOP
    # the tone moves the frequency by about 0.1 %, so these runs keep the tighter tolerance
    body = vco.kick() + circuit(source) + ".option reltol=1e-4\n" + \
        save(name, ["v(clk)", "v(vdd33)", "v(xvco.vring)", "v(xvco.xcore.vm)"], stop)
    spice.run(corner, name, body, f"{name} run", seeds=vco.seeds(corner, f"{control:.5f}", circuit))
    return waveform.read_wrdata(corner.folder / f"{name}.txt")


def regulator_step(data):
    """Time constant of vring's response to the vctrl step, vring averaged over each ring cycle."""
    t, vring = data["time"], data["v(xvco.vring)"]
    level = waveform.time_average(t, vring, STEP_AT - 10e-9, t[-1]) / 2
    rises = waveform.crossings(t, data["v(xvco.xcore.vm)"], level, "rise")
    rises = rises[rises >= STEP_AT - 10e-9]
    if rises.size < 20:
        raise waveform.WaveformError(f"the ring makes {rises.size} cycles in the step run")
    grid = np.linspace(t[0], t[-1], 200001)
    trace = np.interp(grid, t, vring)
    cumulative = np.concatenate([[0.0], np.cumsum((trace[1:] + trace[:-1]) / 2 * np.diff(grid))])
    areas = np.interp(rises, grid, cumulative)
    middles = (rises[1:] + rises[:-1]) / 2
    averages = np.diff(areas) / np.diff(rises)
    return fit.time_constant(middles, averages, STEP_AT + 0.5e-10)


def twin_pushing(tone, twin, vdd):
    """Complex pushing at TONE_FREQ (Hz/V) from the difference of the twins' cycle frequencies, and the
    tone run's mean frequency."""
    middles, freqs = fit.cycle_frequency(tone["time"], tone["v(clk)"], vdd / 2, TONE_START, TONE_STOP)
    twin_middles, twin_freqs = fit.cycle_frequency(twin["time"], twin["v(clk)"], vdd / 2, TONE_START - 2e-9,
                                                   TONE_STOP + 2e-9)
    deviation = fit.tone_difference(middles, freqs, twin_middles, twin_freqs, TONE_FREQ)
    t = tone["time"]
    inside = (t >= TONE_START) & (t <= TONE_STOP)
    ripple = fit.tone(t[inside], tone["v(vdd33)"][inside], TONE_FREQ, trend=1)
    if abs(ripple) < 0.25 * TONE_AMPLITUDE:
        raise waveform.WaveformError(f"the vdd33 tone at the pin is {abs(ripple) * 1e3:.2f} mV")
    return deviation / ripple, float(np.mean(freqs))


def pushing_at_tone(data, vdd, start, stop):
    """Complex frequency deviation per volt at vdd33's own tone, and the mean frequency."""
    t = data["time"]
    middles, freqs = fit.cycle_frequency(t, data["v(clk)"], vdd / 2, start, stop)
    deviation = fit.tone(middles, freqs, TONE_FREQ)
    inside = (t >= start) & (t <= stop)
    ripple = fit.tone(t[inside], data["v(vdd33)"][inside], TONE_FREQ)
    if abs(ripple) < 0.25 * TONE_AMPLITUDE:
        raise waveform.WaveformError(f"the vdd33 tone at the pin is {abs(ripple) * 1e3:.2f} mV")
    return deviation / ripple, float(np.mean(freqs))


# the model

def model_line(parameters):
    text = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model tulipmodel tulip_vco {text}\n"


def model_fixture(corner, parameters, control, vdd33=None):
    return model_line(parameters) + spice.supplies(corner, vdd33) + f"""
venable enable 0 {corner.vdd}
renable enable en 1k
vcontrol control 0 {control}
rcontrol control vctrl 1k
nvco vdd33 vdd 0 vctrl en clk tulipmodel
"""


def model_curve(corner, parameters):
    pwl, stop = spice.staircase(LEVELS, MODEL_FIRST, MODEL_HOLD)
    body = model_fixture(corner, parameters, f"pwl({pwl})") + save("model_curve", ["v(clk)"], stop)
    spice.run(corner, "model_curve", body, "model over the control range")
    data = waveform.read_wrdata(corner.folder / "model_curve.txt")
    tones = []
    for start, end in spice.windows(len(LEVELS), MODEL_FIRST, MODEL_HOLD, MODEL_WINDOW):
        tones.append(waveform.measure_tone(data["time"], data["v(clk)"], corner.vdd / 2, start, end,
                                           full_swing=corner.vdd))
    return tones


def model_spur(corner, parameters, control):
    supply = f"dc {corner.vdd33} sin({corner.vdd33} {TONE_AMPLITUDE} {TONE_FREQ:.4e} 0)"
    stop = SPUR_SETTLE + SPUR_RECORD
    body = model_fixture(corner, parameters, f"{control:.5f}", vdd33=supply) + \
        save("model_spur", ["v(clk)", "v(vdd33)"], stop, step="2p")
    spice.run(corner, "model_spur", body, "model under the vdd33 tone")
    data = waveform.read_wrdata(corner.folder / "model_spur.txt")
    inside = data["time"] >= SPUR_SETTLE
    pushing, carrier = pushing_at_tone(data, corner.vdd, SPUR_SETTLE, stop)
    spur, peak = fit.spur_dbc(data["time"][inside], data["v(clk)"][inside], carrier, TONE_FREQ)
    return spur, peak, pushing


def model_vring(regulator, ring, stop, load, vctrl):
    """vring of the model at settled levels of vctrl, as the Verilog-A computes it."""
    static = fit.regulator(regulator, vctrl, REGULATOR_CENTER)
    return fit.regulator(regulator, vctrl, REGULATOR_CENTER, lift=load * ring_frequency(ring, stop, static))


def ring_frequency(ring, stop, vring):
    vring = np.asarray(vring, dtype=float)
    return np.where(vring > stop, fit.polynomial(ring, vring - RING_CENTER), 0.0)


def control_for(regulator, ring, stop, load, target_hz):
    """vctrl at which the fitted blocks give target_hz, on a 0.1 mV grid."""
    grid = np.arange(REGULATOR_SWEEP[0], REGULATOR_SWEEP[1] + 1e-9, 1e-4)
    freq = ring_frequency(ring, stop, model_vring(regulator, ring, stop, load, grid))
    above = np.flatnonzero(freq >= target_hz)
    if not above.size or above[0] == 0:
        raise waveform.WaveformError(f"the fitted blocks do not cross {target_hz / 1e9:.3g} GHz")
    index = above[0]
    return float(np.interp(target_hz, freq[index - 1:index + 1], grid[index - 1:index + 1]))


def main():
    corner = spice.Corner()
    if not (spice.ROOT / MODEL).exists():
        raise spice.SimulationError(f"{MODEL} is not built: run make model")
    began = time.time()
    pool = ThreadPoolExecutor(max_workers=2)

    # block simulations: regulator and ring
    sweeps_job = pool.submit(regulator_sweeps, corner)
    ring_points, (ramp_vring, ramp_freq), last_cycle = ring_block(corner)
    sweeps = sweeps_job.result()

    print("ring alone, steps: vring_v ring_ghz")
    for vring, tone in ring_points:
        print(f"  {vring:.4f} {tone.freq_hz / 1e9:.4f}" + ("" if tone.status == "running" else " stopped"))
    stopped = [vring for vring, tone in ring_points if tone.status != "running"]
    if stopped:
        raise waveform.WaveformError(f"the ring alone is stopped at {max(stopped):.3f} V, above its ramp")
    print("ring alone, ramp: vring_v ring_ghz")
    for vring, freq in zip(ramp_vring[::-1], ramp_freq[::-1]):
        print(f"  {vring:.4f} {freq / 1e9:.4f}")
    print(f"ring alone: last cycle of the ramp at {last_cycle:.4f} V")

    # the model's ring runs down to where the ramp falls through RING_FLOOR
    below = np.flatnonzero(ramp_freq < RING_FLOOR)
    if below.size:
        index = below[-1]
        if index + 1 >= ramp_freq.size:
            raise waveform.WaveformError("the ring alone is below its floor frequency on the whole ramp")
        ring_stop = float(np.interp(RING_FLOOR, ramp_freq[index:index + 2], ramp_vring[index:index + 2]))
    else:
        # the ring stops from above the floor, and the ramp goes on below its last cycle
        ring_stop = last_cycle
        print(f"the ring alone stops from above {RING_FLOOR / 1e9:.2f} GHz, at its last cycle")
    kept = ramp_vring > ring_stop
    fit_vring = [vring for vring, _ in ring_points] + list(ramp_vring[kept])
    fit_freq = [tone.freq_hz for _, tone in ring_points] + list(ramp_freq[kept])
    ring, ring_error = fit.ring_curve(fit_vring, fit_freq, RING_CENTER, RING_DEGREE)
    print(f"ring fit: {len(fit_vring)} points, stops at {ring_stop:.4f} V, largest residual {100 * ring_error:.3f} %")

    vctrl, vring_nominal, _ = sweeps["nominal"]
    regulator = fit.regulator_curve(vctrl, vring_nominal, REGULATOR_CENTER)
    print(f"regulator fit: offset {1e3 * regulator['offset']:+.2f} mV, slope {regulator['slope']:+.4f}, "
          f"curve {regulator['curve']:+.4f} /V, clamp {regulator['clamp']:.4f} V, knee {1e3 * regulator['knee']:.1f} mV, "
          f"largest residual {1e3 * regulator['error']:.2f} mV")
    control = control_for(regulator, ring, ring_stop, 0.0, TARGET)
    vring_target = float(np.interp(control, vctrl, vring_nominal))
    ring_gain = float(fit.polynomial([index * value for index, value in enumerate(ring)][1:],
                                     vring_target - RING_CENTER))

    # static pushing from the operating points at the other vdd33 levels
    _, vring_low, vdd33_low = sweeps["low"]
    _, vring_high, vdd33_high = sweeps["high"]
    rail_gain = (np.interp(control, vctrl, vring_high) - np.interp(control, vctrl, vring_low)) / \
        (np.interp(control, vctrl, vdd33_high) - np.interp(control, vctrl, vdd33_low))
    push_dc = float(rail_gain * ring_gain)
    print(f"static pushing: dvring/dvdd33 {1e3 * rail_gain:+.3f} mV/V at vctrl {control:.4f} V "
          f"(vring {vring_target:.4f} V), ring gain {ring_gain / 1e9:.3f} GHz/V")

    # regulator step, supply tone and the whole VCO's curve, two simulations at a time
    tone_job = pool.submit(twin_run, corner, control, "tone")
    step_job = pool.submit(twin_run, corner, control, "step")
    statics = [float(np.interp(level, vctrl, vring_nominal)) for level in LEVELS]
    above = [ring_frequency(ring, ring_stop, static) > CURVE_SPARSE for static in statics]
    simulated = [not fast or (len(LEVELS) - 1 - index) % 2 == 0 for index, fast in enumerate(above)]
    curve_jobs = {}
    for level, static, kept in zip(LEVELS, statics, simulated):
        if kept:
            bottom = ring_frequency(ring, ring_stop, static) < CURVE_BOTTOM[0]
            stop, window = CURVE_BOTTOM[1:] if bottom else (CURVE_STOP, CURVE_WINDOW)
            curve_jobs[level] = pool.submit(whole_level, corner, level, stop, window)
    tone, step = tone_job.result(), step_job.result()
    tau, vring_running, step_final = regulator_step(step)
    print(f"regulator step: vring {vring_running:.4f} to {step_final:.4f} V for {1e3 * STEP:.0f} mV of vctrl "
          f"at {control:.4f} V, time constant {1e9 * tau:.2f} ns")
    pushing, tone_freq = twin_pushing(tone, step, corner.vdd)
    print(f"pushing at {TONE_FREQ / 1e6:.0f} MHz: {abs(pushing) / 1e6:.3f} MHz/V at "
          f"{math.degrees(math.atan2(pushing.imag, pushing.real)):+.1f} deg against vdd33, clock at "
          f"{tone_freq / 1e9:.4f} GHz")
    # the sweeps hold the ring at its balance point; running, it lifts vring in proportion to its frequency
    static_vring = float(fit.regulator(regulator, control, REGULATOR_CENTER))
    load = (vring_running - static_vring) / float(ring_frequency(ring, ring_stop, static_vring))
    print(f"running ring: vring {vring_running:.4f} V against {static_vring:.4f} V at the operating point, "
          f"{1e3 * load * 1e9:+.3f} mV/GHz")
    push_hf, push_tau, exact = fit.pushing_filter(push_dc, pushing, TONE_FREQ)
    if not exact:
        print("pushing fit: the 50 MHz phase lies outside what one pole and zero reach, so the nearest is taken")
    reference = {level: job.result() for level, job in curve_jobs.items()}

    parameters = dict(
        reg_center=REGULATOR_CENTER, reg_load=load, reg_offset=regulator["offset"], reg_slope=regulator["slope"],
        reg_curve=regulator["curve"], reg_clamp=regulator["clamp"], reg_knee=regulator["knee"], reg_tau=tau,
        ring_center=RING_CENTER, **{f"ring_f{index}": value for index, value in enumerate(ring)},
        ring_stop=ring_stop, vdd33_nominal=corner.vdd33, push_dc=push_dc, push_hf=push_hf, push_tau=push_tau)
    (corner.folder / "tulip_vco.model").write_text(model_line(parameters))
    print("model parameters: " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items()))

    # the model over the same curve, and under the supply tone
    curve_job = pool.submit(model_curve, corner, parameters)
    spur_control = control_for(regulator, ring, ring_stop, load, TARGET)
    spur, peak, model_pushing = model_spur(corner, parameters, spur_control)
    model_tones = curve_job.result()

    print("curve: vctrl_v window_ns vring_v model_vring_v ring_ghz clk_ghz model_ghz error_pct")
    errors, disagree, unread = [], [], []
    for level, model in zip(LEVELS, model_tones):
        if level not in reference:
            print(f"  {level:.3f} not simulated, above {CURVE_SPARSE / 1e9:.1f} GHz between simulated levels; "
                  f"model {model.freq_hz / 1e9:.4f}")
            continue
        point = reference[level]
        vring = float(model_vring(regulator, ring, ring_stop, load, point["vctrl"]))
        ring_tone = point["ring"]
        level = f"  {point['vctrl']:.3f} {1e9 * point['window'][0]:.0f}-{1e9 * point['window'][1]:.0f}"
        if ring_tone.status != "running" and point["moving"] > AT_REST * point["vring"]:
            # running but unread: the model cannot be compared there, so the level counts as a full miss
            print(f"{level} {point['vring']:.4f} {vring:.4f} unread - {model.freq_hz / 1e9:.4f} 100 (the ring "
                  f"node moves {1e3 * point['moving']:.0f} mV but makes {ring_tone.cycles} cycles in the window)")
            unread.append(point["vctrl"])
            continue
        if ring_tone.status != "running":
            print(f"{level} {point['vring']:.4f} {vring:.4f} stopped - "
                  f"{model.freq_hz / 1e9:.4f}" + ("" if model.status == "running" else " stopped"))
            if model.status == "running":
                disagree.append(point["vctrl"])
            continue
        error = 100 * (model.freq_hz / ring_tone.freq_hz - 1) if model.status == "running" else -100.0
        errors.append(error)
        clock = f"{point['clock'].freq_hz / 1e9:.4f}" if point["clock"].status == "running" else "stopped"
        print(f"{level} {point['vring']:.4f} {vring:.4f} {ring_tone.freq_hz / 1e9:.4f} {clock} "
              f"{model.freq_hz / 1e9:.4f} {error:+.3f}")
    if not errors:
        raise waveform.WaveformError("the whole VCO does not run at any control level")
    if disagree:
        print(f"the model runs where the transistors stop, at vctrl {', '.join(f'{v:.2f}' for v in disagree)} V")
    worst = max(abs(error) for error in errors)
    if unread:
        print(f"the transistors run too slowly for the window at vctrl {', '.join(f'{v:.2f}' for v in unread)} V; "
              f"over the {len(errors)} levels read running the largest error is {worst:.3f} %")
        worst = 100.0
    oscillating = [point["vctrl"] for point in reference.values() if point["ring"].status == "running"] + unread

    predicted = 20 * math.log10(abs(pushing) * TONE_AMPLITUDE / TONE_FREQ / 2)
    print(f"model pushing at {TONE_FREQ / 1e6:.0f} MHz: {abs(model_pushing) / 1e6:.3f} MHz/V at "
          f"{math.degrees(math.atan2(model_pushing.imag, model_pushing.real)):+.1f} deg (transistors "
          f"{abs(pushing) / 1e6:.3f} MHz/V), narrow-band FM estimate {predicted:.2f} dBc")
    print(f"err_pct taken over the {len(oscillating)} running levels of vctrl {min(oscillating):.2f} to "
          f"{max(oscillating):.2f} V (0.1 V apart up to {CURVE_SPARSE / 1e9:.0f} GHz, 0.2 V above), model against "
          f"the whole VCO with the extracted core")
    print(f"spur_dbc taken from the model's clock at {peak / 1e9:.4f} GHz (vctrl {spur_control:.4f} V), "
          f"{1e3 * TONE_AMPLITUDE:.0f} mV at {TONE_FREQ / 1e6:.0f} MHz on vdd33")
    print(f"static_mhz_per_v = {abs(push_dc) / 1e6:.4f}")
    print(f"err_pct = {worst:.4f}")
    print(f"spur_dbc = {spur:.3f}")
    print(f"model bench: {time.time() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"model: {error}")
