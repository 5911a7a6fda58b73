"""The whole VCO in its testbench: rails, enable, control input and clock load."""

from . import spice, waveform

RING = ("xvco.xcore.vo", "xvco.vp", "xvco.xcore.vm")
PROBES = ["v(xvco.xcore.vm)", "v(clk)", "v(xvco.vring)", "v(xvco.vrep)", "i(vsupply33)", "i(vsupply)",
          "v(xvco.vsink)"]

# the sink gate sits near 0.45 V whenever the bias runs
BIAS_ALIVE = 0.3
START = 1.3
# 50 uA for 0.5 ns moves V+ by several hundred millivolts
KICK = 50e-6
# benches with a changed circuit seed a failed operating point from these levels of vctrl, in turn
SEED_LEVELS = (1.0, START)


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


def transient(stop, name, probes=PROBES, step="10p"):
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


def staircase(corner, name, levels, first, hold, window, lead=True):
    """Run vctrl through a staircase and measure ring and clock in the last `window` of every level.

    With lead, the staircase starts at 1.3 V, where the clamp holds vring and the operating point converges
    at every corner. Without it, the operating point is taken at the first level, from the node voltages
    of the one at 1.3 V where it fails on its own. The ring starts from the operating point by itself.
    """
    # after the jump from the lead level, the first level is held twice over and measured once
    skipped = 2 if lead and levels[0] != START else 0
    if skipped:
        levels = [START, levels[0]] + list(levels)
    pwl, stop = spice.staircase(levels, first, hold)
    body = fixture(corner, f"pwl({pwl})") + transient(stop, name)
    if levels[0] != START:
        body = kick() + body
    spice.run(corner, name, body, f"{name} staircase", seeds=seeds(corner, levels[0]))
    data = waveform.read_wrdata(corner.folder / f"{name}.txt")
    if data["v(xvco.vsink)"][0] < BIAS_ALIVE:
        raise waveform.WaveformError(f"{name}: the bias is off at the start of the run "
                                     f"(vsink {data['v(xvco.vsink)'][0]:.3f} V)")
    time = data["time"]
    points = []
    for level, (start, end) in zip(levels, spice.windows(len(levels), first, hold, window)):
        vring = waveform.time_average(time, data["v(xvco.vring)"], start, end)
        vrep = waveform.time_average(time, data["v(xvco.vrep)"], start, end)
        ring = waveform.measure_tone(time, data["v(xvco.xcore.vm)"], vring / 2, start, end, full_swing=vring)
        clock = waveform.measure_tone(time, data["v(clk)"], corner.vdd / 2, start, end, full_swing=corner.vdd)
        power = -waveform.time_average(time, data["i(vsupply33)"], start, end) * corner.vdd33 \
            - waveform.time_average(time, data["i(vsupply)"], start, end) * corner.vdd
        points.append(dict(vctrl=level, vring=vring, vrep=vrep, ring=ring, clock=clock, power=power))
    return points[skipped:]


def kick(node=RING[1]):
    """A current pulse into V+ (or `node`) at 1 ns that moves the ring off its balance point.

    At the bottom of the range at ss_cold the ring does not leave its balance point within 100 ns by
    itself, so runs that start from their own operating point below the clamp level get this kick. Holding
    a running state with .ic instead made the operating point fail there.
    """
    return f"ikick 0 {node} pwl(0 0 1e-9 0 1.05e-9 {KICK:.3e} 1.55e-9 {KICK:.3e} 1.6e-9 0)\n"


def report(points, label):
    print(f"{label}: vctrl_v vring_v vring-vctrl_mv vring-vrep_mv ring_ghz clk_ghz duty_pct power_mw")
    for point in points:
        ring, clock = point["ring"], point["clock"]
        duty = f"{100 * clock.duty:.2f}" if clock.status == "running" else "stopped"
        print(f"  {point['vctrl']:.3f} {point['vring']:.4f} {1e3 * (point['vring'] - point['vctrl']):+.1f}"
              f" {1e3 * (point['vring'] - point['vrep']):+.1f} {ring.freq_hz / 1e9:.4f}"
              f" {clock.freq_hz / 1e9:.4f} {duty} {1e3 * point['power']:.3f}")


# a search starts from its own operating point at 1.1 V (above 2.0 GHz at every corner), or at 1.0 V for
# targets up to 1.5 GHz, because the ring's levels near the clamp cost three times as much simulation as
# those in the band
SEARCH = [1.1, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5]
# the refining run settles at the estimate, then steps up by REFINE_STEP for the local gain; 80 ns from the
# operating point leaves vring about 0.3 mV short at tt, 0.15 % of the frequency
REFINE_HOLD = (80e-9, 40e-9)
REFINE_STEP = 0.02
REFINE_RUNS = 2
# a figure taken further than this from its target frequency fails the bench
OFF_TARGET = 0.02


def find_control(corner, target_hz, name="search", top=1.0):
    """vctrl for a ring frequency, with the control gain there (Hz/V).

    A short staircase down from `top` brackets the target. It is not settled, because vring falls only as
    fast as the ring and the sink empty the decap. So a second run starts from its operating point at the
    estimate, settles, and steps up by 20 mV, which gives the frequency there and the local gain.
    """
    points = staircase(corner, name, [level for level in SEARCH if level <= top], 30e-9, 20e-9, 8e-9, lead=False)
    report(points, name)
    control = None
    for upper, lower in zip(points, points[1:]):
        f_upper, f_lower = upper["ring"].freq_hz, lower["ring"].freq_hz
        if lower["ring"].status == "running" and f_lower <= target_hz <= f_upper:
            control = lower["vctrl"] + (target_hz - f_lower) * (upper["vctrl"] - lower["vctrl"]) / (f_upper - f_lower)
            break
    if control is None:
        raise waveform.WaveformError(f"the search staircase down from {top:.2f} V does not reach "
                                     f"{target_hz / 1e9:.3g} GHz")

    for number in range(REFINE_RUNS):
        levels = [round(control, 5), round(control + REFINE_STEP, 5)]
        settled = staircase(corner, f"{name}_refine{number}", levels, REFINE_HOLD[0], REFINE_HOLD[1], 10e-9,
                            lead=False)
        report(settled, f"{name}_refine{number}")
        if any(point["ring"].status != "running" for point in settled):
            raise waveform.WaveformError(f"the ring stops near {control:.3f} V while refining "
                                         f"{target_hz / 1e9:.3g} GHz")
        (low, high) = (point["ring"].freq_hz for point in settled)
        gain = (high - low) / REFINE_STEP
        if gain <= 0:
            raise waveform.WaveformError(f"the tuning curve is not monotonic near {control:.3f} V")
        previous, control = control, control + (target_hz - low) / gain
        if abs(low / target_hz - 1) <= OFF_TARGET / 4 or abs(control - previous) <= REFINE_STEP:
            break
    print(f"{name}: {target_hz / 1e9:.3g} GHz at vctrl {control:.4f} V, gain {gain / 1e9:.3f} GHz/V")
    return control, gain


def on_target(label, freq_hz, target_hz):
    """Print the frequency at which a figure was taken; fail when it is off its target."""
    off = freq_hz / target_hz - 1
    print(f"{label}: taken at {freq_hz / 1e9:.4f} GHz, target {target_hz / 1e9:.3f} GHz ({100 * off:+.2f} %)")
    if abs(off) > OFF_TARGET:
        raise waveform.WaveformError(f"{label}: {freq_hz / 1e9:.4f} GHz is more than {100 * OFF_TARGET:.0f} % "
                                     f"from {target_hz / 1e9:.3f} GHz")


def seeds(corner, control, circuit=None, levels=(START,)):
    """Neighbours whose operating points converge, nearest last: the circuit at `levels` of vctrl, then at
    `control`, which is not repeated where it is one of the levels. circuit(level) is the fixture unless a
    bench changes it."""
    circuit = circuit or (lambda level: fixture(corner, level))
    return [circuit(level) for level in levels if level != control] + [circuit(control)]
