"""The whole VCO in its testbench: rails, enable, control input and clock load."""

import numpy as np

from . import spice, waveform

RING = ("xvco.xcore.vo", "xvco.vp", "xvco.xcore.vm")
PROBES = ["v(xvco.xcore.vm)", "v(clk)", "v(xvco.vring)", "v(xvco.vrep)", "i(vsupply33)", "i(vsupply)",
          "v(xvco.vsink)"]

# the sink gate sits near 0.45 V whenever the bias runs
BIAS_ALIVE = 0.3
START = 1.3


def fixture(corner, control, enable=None, vdd33=None):
    """Sources around the VCO. control and enable are SPICE source values (a level or a pwl)."""
    enable = corner.vdd if enable is None else enable
    return f"""
{spice.supplies(corner, vdd33)}
venable enable 0 {enable}
renable enable en 1k
vcontrol control 0 {control}
rcontrol control vctrl 1k
xvco vdd33 vdd 0 vctrl en clk tulip_vco
"""


def transient(stop, name, probes=PROBES, step="5p"):
    """Control lines that run a transient and write the probes to NAME.txt."""
    listed = " ".join(dict.fromkeys(probes))
    return f"""
.control
set num_threads=1
save {listed}
tran {step} {stop:.4e} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {listed}
.endc
"""


def staircase(corner, name, levels, first, hold, window):
    """Run vctrl down a staircase and measure ring and clock in the last `window` of every level.

    Every staircase starts at 1.3 V, where the clamp holds vring and the operating point converges at every
    corner. Below the clamp level it can fail at ss_cold and leave the bias dead. The ring starts from the
    operating point by itself.
    """
    # after the jump from the lead level, the first level is held twice over and measured once
    lead = 2 if levels[0] != START else 0
    if lead:
        levels = [START, levels[0]] + list(levels)
    pwl, stop = spice.staircase(levels, first, hold)
    body = fixture(corner, f"pwl({pwl})") + transient(stop, name)
    spice.run(corner, name, body, f"{name} staircase", transient_op=True)
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    if data["v(xvco.vsink)"][0] < BIAS_ALIVE:
        raise waveform.WaveformError(f"{name}: the bias is off at the start of the run "
                                     f"(vsink {data['v(xvco.vsink)'][0]:.3f} V)")
    points = []
    for level, (start, end) in zip(levels, spice.windows(len(levels), first, hold, window)):
        inside = (data["time"] >= start) & (data["time"] <= end)
        vring = float(np.mean(data["v(xvco.vring)"][inside]))
        vrep = float(np.mean(data["v(xvco.vrep)"][inside]))
        ring = waveform.measure_tone(data["time"], data["v(xvco.xcore.vm)"], vring / 2, start, end)
        clock = waveform.measure_tone(data["time"], data["v(clk)"], corner.vdd / 2, start, end)
        power = -float(np.mean(data["i(vsupply33)"][inside])) * corner.vdd33 \
            - float(np.mean(data["i(vsupply)"][inside])) * corner.vdd
        points.append(dict(vctrl=level, vring=vring, vrep=vrep, ring=ring, clock=clock, power=power))
    return points[lead:]


def report(points, label):
    print(f"{label}: vctrl_v vring_v vring-vctrl_mv vring-vrep_mv ring_ghz clk_ghz duty_pct power_mw")
    for point in points:
        ring, clock = point["ring"], point["clock"]
        duty = f"{100 * clock.duty:.2f}" if clock.status == "running" else "stopped"
        print(f"  {point['vctrl']:.3f} {point['vring']:.4f} {1e3 * (point['vring'] - point['vctrl']):+.1f}"
              f" {1e3 * (point['vring'] - point['vrep']):+.1f} {ring.freq_hz / 1e9:.4f}"
              f" {clock.freq_hz / 1e9:.4f} {duty} {1e3 * point['power']:.3f}")


SEARCH = [1.2, 1.1, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5]


def find_control(corner, target_hz):
    """vctrl for a ring frequency, interpolated on a short staircase, with the gain there (Hz/V)."""
    points = staircase(corner, "search", SEARCH, 30e-9, 20e-9, 8e-9)
    report(points, "search")
    for upper, lower in zip(points, points[1:]):
        f_upper, f_lower = upper["ring"].freq_hz, lower["ring"].freq_hz
        if lower["ring"].status == "running" and f_lower <= target_hz <= f_upper:
            gain = (f_upper - f_lower) / (upper["vctrl"] - lower["vctrl"])
            return lower["vctrl"] + (target_hz - f_lower) / gain, gain
    raise waveform.WaveformError(f"the search staircase does not reach {target_hz / 1e9:.3g} GHz")
