#!/usr/bin/env python3
"""pump: the charge pump's up and down currents against out, their mismatch, its leakage, the net charge of a
simultaneous short up and down pulse and of enable and disable, and the loop filter's bandwidth and phase margin."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import spice, waveform

# where the currents are printed, the range the mismatch is taken over, and the range it must still pump over
LEVELS = (0.5, 0.85, 1.2)
MATCHED = (0.5, 1.2)
SWEEP = (0.3, 1.5, 0.05)
LEAK = (0.4, 1.3, 0.1)
PULSE = 150e-12
EDGE = 30e-12
# the loop the filter is sized for
KVCO = (3e9, 5e9)
RATIO = (10, 20)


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
    spice.run(corner, name, body, f"pump {name}")
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    return data["v(out)"], data["iout"]


def pulse(vdd, start, width):
    return (f"pwl(0 0 {start:.4e} 0 {start + EDGE:.4e} {vdd} {start + EDGE + width:.4e} {vdd} "
            f"{start + 2 * EDGE + width:.4e} 0)")


def transient(corner):
    """A simultaneous 150 ps up and down pulse at 5 ns; enable falls at 20 ns and rises at 35 ns."""
    vdd = corner.vdd
    enable = f"pwl(0 {vdd} 20n {vdd} {20e-9 + EDGE:.4e} 0 35n 0 {35e-9 + EDGE:.4e} {vdd})"
    body = cells(corner, pulse(vdd, 5e-9, PULSE), pulse(vdd, 5e-9, PULSE), enable) + """
vout out 0 0.85
.control
set num_threads=1
tran 2p 50n
let iout = i(vout)
meas tran q_pair integ iout from=4.5n to=19.5n
meas tran q_disable integ iout from=19.5n to=34.5n
meas tran q_enable integ iout from=34.5n to=50n
echo "measured q_pair $&q_pair q_disable $&q_disable q_enable $&q_enable"
set wr_singlescale
set wr_vecnames
wrdata pulse.txt iout v(up) v(down) v(en)
.endc
"""
    output = spice.run(corner, "pulse", body, "pump pulse and enable")
    line = [text for text in output.splitlines() if text.startswith("measured q_pair")]
    if not line:
        raise spice.SimulationError("pulse: a charge measurement failed")
    fields = line[-1].split()
    return {fields[index]: float(fields[index + 1]) for index in range(1, len(fields), 2)}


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
    """Unity-gain frequency and phase margin of Icp Kvco Z / (N s)."""
    gain = current * kvco * impedance / (ratio * 2j * np.pi * frequency)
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

    leak_out, leak = sweep(corner, "leak", 0, 0, LEAK)
    k = int(np.argmax(np.abs(leak)))
    print(f"both inputs low, enabled: largest leakage {leak[k] * 1e9:+.4g} nA (out of the pump into out is "
          f"positive) at out {leak_out[k]:.2f} V")
    print(f"leak_na = {abs(leak[k]) * 1e9:.4g}")

    charges = transient(corner)
    # iout is current from out into the holding source, so its integral is the charge the pump put into out
    print(f"simultaneous {PULSE * 1e12:.0f} ps up and down pulses at out 0.85 V: {charges['q_pair'] * 1e15:+.3f} fC "
          f"into out (negative: down carries more)")
    print(f"net_charge_fc = {charges['q_pair'] * 1e15:.4f}")
    print(f"disable, both inputs low: {charges['q_disable'] * 1e15:+.3f} fC into out; enable: "
          f"{charges['q_enable'] * 1e15:+.3f} fC")
    print(f"enable_charge_fc = {max(abs(charges['q_disable']), abs(charges['q_enable'])) * 1e15:.4f}")

    current = float(np.interp(0.85, vout, (up + down) / 2))
    frequency, impedance = filter_impedance(corner)
    total = float(1 / (2 * np.pi * frequency[0] * -impedance[0].imag))
    print(f"filter: about {total * 1e12:.1f} pF at {frequency[0] / 1e3:.0f} kHz; pump current {current * 1e6:.2f} uA "
          f"(mean of up and down at 0.85 V)")
    print("loop gain Icp Kvco Z(s) / (N s) with the simulated filter impedance:")
    worst_margin, bands = 180.0, []
    for kvco in KVCO:
        for ratio in RATIO:
            fc, margin = crossover(frequency, impedance, current, kvco, ratio)
            worst_margin = min(worst_margin, margin)
            bands.append(fc)
            print(f"  Kvco {kvco / 1e9:.0f} GHz/V, N {ratio}: bandwidth {fc / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
    print(f"loop_bw_min_mhz = {min(bands) / 1e6:.3f}")
    print(f"loop_bw_max_mhz = {max(bands) / 1e6:.3f}")
    print(f"loop_pm_min_deg = {worst_margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"pump: {error}")
