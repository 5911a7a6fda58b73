#!/usr/bin/env python3
"""pump: the charge pump's currents, mismatch, leakage, pulse charges, enable charge, supply power and loop."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import spice, waveform
from tulipring.loopgain import margin_from_overshoot

# where the currents are printed, the range the mismatch is taken over, and the range it must still pump over
LEVELS = (0.5, 0.85, 1.2)
MATCHED = (0.5, 1.2)
SWEEP = (0.3, 1.5, 0.05)
LEAK = (0.4, 1.3, 0.1)
# pulse width between the half-height points
PULSE = 150e-12
EDGE = 30e-12
# where each pulse of a transient starts, and how long its charge is integrated
PAIR, LONE_UP, LONE_DOWN = 2e-9, 7e-9, 12e-9
WINDOW = 5e-9
DISABLE, ENABLE, END = 17e-9, 30e-9, 45e-9
# drains of the lv pull-downs in the level shifters, which a cascode holds below vdd
LV_NODES = ("xpump.ufoota", "xpump.ufootb", "xpump.dfoota", "xpump.dfootb")
# the loop the filter is sized for: the band's least and greatest control gain over the four corners (the
# model fits of make model-params), the feedback ratios, the regulator's pole with the slow tail that a
# 600 ns run at tt showed (about a fifth of the step at 14 ns), and the detector's sampling delay of T/2
KVCO = (5.2e9, 7.6e9)
RATIO = (10, 20)
REGULATOR = ((0.8, 5e-9), (0.2, 14e-9))
DELAY = 5e-9
# small enough that the follower stays linear
FOLLOWER_STEP = 0.02


def cells(corner, up, down, enable):
    """The pump and the filter on out, each input from its source through 1 kOhm with 30 ps edges."""
    return f"""
vsupply33 vdd33 0 {corner.vdd33}
vsupply vdd 0 {corner.vdd}
vup up_source 0 {up}
rup up_source up 1k
vdown down_source 0 {down}
rdown down_source down 1k
venable en_source 0 {enable}
renable en_source en 1k
xpump vdd33 vdd 0 up down en out tulip_charge_pump
xfilter out 0 tulip_loop_filter
"""


def sweep(corner, name, up, down, span):
    body = cells(corner, up, down, corner.vdd) + f"""
vout out 0 0.85
.control
set num_threads=1
dc vout {span[0]} {span[1] + span[2] / 2} {span[2]}
let iout = i(vout)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(out) iout
.endc
"""
    # at ss_cold the latches' operating point can fail with an input high, so it is then taken from the
    # node voltages of the idle pump's
    idle = cells(corner, 0, 0, corner.vdd) + "vout out 0 0.85\n"
    spice.run(corner, name, body, f"pump {name}", seeds=(idle,))
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    return data["v(out)"], data["iout"]


def pulse(vdd, starts):
    """PWL pulses, PULSE wide at half height, one from each start."""
    points = ["0 0"]
    for start in starts:
        top = start + PULSE
        points += [f"{start:.4e} 0", f"{start + EDGE:.4e} {vdd}", f"{top:.4e} {vdd}", f"{top + EDGE:.4e} 0"]
    return f"pwl({' '.join(points)})"


def transient(corner, level, enable_steps):
    """Pair, lone up and lone down pulses with out held at level; optionally disable and enable."""
    vdd = corner.vdd
    end = END if enable_steps else LONE_DOWN + WINDOW
    enable = (f"pwl(0 {vdd} {DISABLE:.4e} {vdd} {DISABLE + EDGE:.4e} 0 {ENABLE:.4e} 0 {ENABLE + EDGE:.4e} {vdd})"
              if enable_steps else vdd)
    up = pulse(vdd, (PAIR, LONE_UP))
    down = pulse(vdd, (PAIR, LONE_DOWN))
    name = f"pulse{round(level * 100):03d}"
    settle = 0.5e-9
    windows = {key: (start - settle, start - settle + WINDOW)
               for key, start in (("q_pair", PAIR), ("q_up", LONE_UP), ("q_down", LONE_DOWN))}
    if enable_steps:
        windows.update(q_disable=(DISABLE - settle, ENABLE - settle), q_enable=(ENABLE - settle, END))
    measures = "".join(f"meas tran {key} integ iout from={start:.4e} to={stop:.4e}\n"
                       for key, (start, stop) in windows.items())
    stress = " ".join(f"v({node})" for node in LV_NODES)
    body = cells(corner, up, down, enable) + f"""
vout out 0 {level}
.control
set num_threads=1
tran 2p {end:.4e}
let iout = i(vout)
{measures}meas tran i33 avg i(vsupply33) from=0.5n to=1.5n
meas tran i12 avg i(vsupply) from=0.5n to=1.5n
echo "measured {' '.join(f'{key} $&{key}' for key in windows)} i33 $&i33 i12 $&i12"
set wr_singlescale
set wr_vecnames
wrdata {name}.txt iout v(up) v(down) v(en) {stress}
.endc
"""
    # at ss_cold the operating point with out at 0.85 V needs the one at 0.4 V as a start
    seed = cells(corner, 0, 0, vdd) + "vout out 0 0.4\n"
    output = spice.run(corner, name, body, f"pump pulses at out {level} V", seeds=(seed,))
    line = [text for text in output.splitlines() if text.startswith("measured q_pair")]
    if not line:
        raise spice.SimulationError(f"{name}: a charge measurement failed")
    fields = line[-1].split()
    try:
        values = {fields[index]: float(fields[index + 1]) for index in range(1, len(fields), 2)}
    except (ValueError, IndexError):
        raise spice.SimulationError(f"{name}: a measurement failed: {line[-1]}") from None
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    values["lv_max"] = max(float(np.max(data[f"v({node})"])) for node in LV_NODES)
    return values


def follower_step(corner):
    """The dump follower's closed-loop step: out stepped by FOLLOWER_STEP with both inputs low; returns the
    overshoot of dump as a fraction of its step and the time it took to settle within 2 %."""
    # dump follows out with a time constant near 10 ns, so the run lasts well beyond it
    start, stop = 2e-9, 150e-9
    level = 0.85
    body = cells(corner, 0, 0, corner.vdd) + f"""
vout out 0 pwl(0 {level} {start:.4e} {level} {start + EDGE:.4e} {level + FOLLOWER_STEP})
.control
set num_threads=1
tran 5p {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata follower.txt v(xpump.dump)
.endc
"""
    spice.run(corner, "follower", body, "dump follower step", seeds=(cells(corner, 0, 0, corner.vdd) +
                                                                     f"vout out 0 {level}\n",))
    data = waveform.read_wrdata(corner.folder / "follower.txt")
    time, dump = data["time"], data["v(xpump.dump)"]
    if time[-1] < stop * 0.999:
        raise waveform.TruncatedError(f"the follower run stopped at {time[-1] * 1e9:.1f} ns")
    before = waveform.time_average(time, dump, start - 1e-9, start)
    final = waveform.time_average(time, dump, stop - 10e-9, stop)
    size = final - before
    if size < 0.5 * FOLLOWER_STEP:
        raise waveform.WaveformError(f"dump moved {size * 1e3:.2f} mV for a {FOLLOWER_STEP * 1e3:.0f} mV step of out")
    after = time > start
    overshoot = max(0.0, float(np.max(dump[after] - final)) / size)
    outside = np.flatnonzero(after & (np.abs(dump - final) > 0.02 * size))
    settle = float(time[outside[-1]] - start) if outside.size else 0.0
    return overshoot, settle, size


def filter_impedance(corner):
    body = """
iprobe 0 vctrl dc 0 ac 1
xfilter vctrl 0 tulip_loop_filter
.control
set num_threads=1
ac dec 50 10k 1g
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
set wr_singlescale
set wr_vecnames
wrdata filter.txt zr zi
.endc
"""
    spice.run(corner, "filter", body, "loop filter impedance")
    data = waveform.read_wrdata(corner.folder / "filter.txt")
    return data["frequency"], data["zr"] + 1j * data["zi"]


def crossover(frequency, impedance, current, kvco, ratio):
    """Unity-gain frequency and phase margin of Icp Kvco Z H exp(-s T/2) / (N s)."""
    s = 2j * np.pi * frequency
    regulator = sum(share / (1 + s * tau) for share, tau in REGULATOR)
    gain = current * kvco * impedance * regulator * np.exp(-s * DELAY) / (ratio * s)
    below = np.nonzero(np.abs(gain) < 1)[0]
    if not len(below) or below[0] == 0:
        raise spice.SimulationError("the loop gain does not cross unity inside the filter sweep")
    k = below[0]
    a, b = np.log(np.abs(gain[k - 1])), np.log(np.abs(gain[k]))
    t = a / (a - b)
    fc = float(np.exp(np.log(frequency[k - 1]) + t * (np.log(frequency[k]) - np.log(frequency[k - 1]))))
    phase = np.unwrap(np.angle(gain))
    margin = 180 + np.degrees(phase[k - 1] + t * (phase[k] - phase[k - 1]))
    return fc, float(margin)


def main():
    corner = spice.Corner()
    condition = f"{corner.name}, vdd {corner.vdd} V, vdd33 {corner.vdd33} V, {corner.temp:g} C"
    print(f"condition: {condition}; inputs through 1 kOhm with 30 ps edges, out held by a source through the filter")
    vout, source = sweep(corner, "up", corner.vdd, 0, SWEEP)
    _, sink = sweep(corner, "down", 0, corner.vdd, SWEEP)
    # current into out: the source at out takes what the pump pushes in
    up, down = source, -sink
    for level in LEVELS:
        k = int(np.argmin(np.abs(vout - level)))
        print(f"out {vout[k]:.2f} V: up {up[k] * 1e6:.3f} uA, down {down[k] * 1e6:.3f} uA")
    names = {0.5: "050", 0.85: "085", 1.2: "120"}
    for level in LEVELS:
        k = int(np.argmin(np.abs(vout - level)))
        print(f"i_up_{names[level]}_ua = {up[k] * 1e6:.4f}")
        print(f"i_down_{names[level]}_ua = {down[k] * 1e6:.4f}")
    inside = (vout > MATCHED[0] - 1e-6) & (vout < MATCHED[1] + 1e-6)
    mismatch = 200 * (up - down) / (up + down)
    worst = int(np.argmax(np.abs(np.where(inside, mismatch, 0))))
    print(f"worst mismatch over out {MATCHED[0]} to {MATCHED[1]} V: {mismatch[worst]:+.2f} % (up over down) "
          f"at {vout[worst]:.2f} V")
    print(f"mismatch_pct = {abs(mismatch[worst]):.3f}")
    print(f"smallest current over out {SWEEP[0]} to {SWEEP[1]} V: up {up.min() * 1e6:.2f} uA, "
          f"down {down.min() * 1e6:.2f} uA")
    print(f"i_min_ua = {min(up.min(), down.min()) * 1e6:.3f}")

    overshoot, settle, size = follower_step(corner)
    print(f"dump follower, both inputs low, out stepped from 0.85 V by {FOLLOWER_STEP * 1e3:.0f} mV: dump moves "
          f"{size * 1e3:.2f} mV, overshoots {100 * overshoot:.1f} % and settles within 2 % in {settle * 1e9:.2f} ns; "
          f"a two-pole loop with that overshoot has {margin_from_overshoot(overshoot):.1f} deg (76.3 deg stands for "
          f"no overshoot, that is, at least that much)")
    print(f"follower_overshoot_pct = {100 * overshoot:.2f}")
    print(f"follower_pm_deg = {margin_from_overshoot(overshoot):.2f}")

    leak_out, leak = sweep(corner, "leak", 0, 0, LEAK)
    k = int(np.argmax(np.abs(leak)))
    print(f"both inputs low, enabled: largest leakage {leak[k] * 1e9:+.4g} nA (out of the pump into out is "
          f"positive) at out {leak_out[k]:.2f} V")
    print(f"leak_na = {abs(leak[k]) * 1e9:.4g}")

    # iout is current from out into the holding source, so its integral is the charge the pump put into out
    print(f"pulses {PULSE * 1e12:.0f} ps wide at half height, {EDGE * 1e12:.0f} ps edges; charge into out over "
          f"{WINDOW * 1e9:.0f} ns from each pulse; ideal charge is the current at that out times {PULSE * 1e12:.0f} ps")
    worst_pair, ratios, lv_max = 0.0, [], 0.0
    for level in LEVELS:
        charges = transient(corner, level, level == 0.85)
        k = int(np.argmin(np.abs(vout - level)))
        ideal_up, ideal_down = up[k] * PULSE, down[k] * PULSE
        ratio_up, ratio_down = charges["q_up"] / ideal_up, -charges["q_down"] / ideal_down
        ratios += [ratio_up, ratio_down]
        lv_max = max(lv_max, charges["lv_max"])
        if abs(charges["q_pair"]) > abs(worst_pair):
            worst_pair = charges["q_pair"]
        label = names[level]
        print(f"out {level} V: lone up {charges['q_up'] * 1e15:+.3f} fC ({100 * ratio_up:.1f} % of ideal), "
              f"lone down {charges['q_down'] * 1e15:+.3f} fC ({100 * ratio_down:.1f} % of ideal), "
              f"simultaneous pair {charges['q_pair'] * 1e15:+.3f} fC")
        print(f"q_up_{label}_fc = {charges['q_up'] * 1e15:.4f}")
        print(f"q_down_{label}_fc = {charges['q_down'] * 1e15:.4f}")
        print(f"net_charge_{label}_fc = {charges['q_pair'] * 1e15:.4f}")
        if level == 0.85:
            enabled = charges
    print(f"net_charge_fc = {worst_pair * 1e15:.4f}")
    print(f"lone_ratio_min = {min(ratios):.4f}")
    print(f"lone_ratio_max = {max(ratios):.4f}")
    print(f"out 0.85 V, both inputs low: disable {enabled['q_disable'] * 1e15:+.3f} fC into out, "
          f"enable {enabled['q_enable'] * 1e15:+.3f} fC")
    print(f"enable_charge_fc = {max(abs(enabled['q_disable']), abs(enabled['q_enable'])) * 1e15:.4f}")
    print(f"highest drain of an lv pull-down over the pulses: {lv_max:.3f} V")
    print(f"lv_drain_max_v = {lv_max:.4f}")

    # supply sources report the current flowing into their positive node, so idle draw is negative
    i33, i12 = -enabled["i33"], -enabled["i12"]
    power = corner.vdd33 * i33 + corner.vdd * i12
    print(f"idle supply, out 0.85 V, both inputs low: vdd33 {i33 * 1e6:.2f} uA, vdd {i12 * 1e6:.3f} uA, "
          f"{power * 1e3:.3f} mW")
    print(f"i_vdd33_ua = {i33 * 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")

    current = float(np.interp(0.85, vout, (up + down) / 2))
    frequency, impedance = filter_impedance(corner)
    total = float(1 / (2 * np.pi * frequency[0] * -impedance[0].imag))
    print(f"filter: about {total * 1e12:.1f} pF at {frequency[0] / 1e3:.0f} kHz; pump current {current * 1e6:.2f} uA "
          f"(mean of up and down at 0.85 V)")
    print("loop gain Icp Kvco Z(s) H(s) exp(-s T/2) / (N s) with the simulated filter impedance, the regulator's "
          "response H and the detector's delay T/2:")
    worst_margin, bands = 180.0, []
    for kvco in KVCO:
        for ratio in RATIO:
            fc, margin = crossover(frequency, impedance, current, kvco, ratio)
            worst_margin = min(worst_margin, margin)
            bands.append(fc)
            print(f"  Kvco {kvco / 1e9:.1f} GHz/V, N {ratio}: bandwidth {fc / 1e6:.2f} MHz, "
                  f"phase margin {margin:.1f} deg")
    print(f"loop_bw_min_mhz = {min(bands) / 1e6:.3f}")
    print(f"loop_bw_max_mhz = {max(bands) / 1e6:.3f}")
    print(f"loop_pm_min_deg = {worst_margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"pump: {error}")
