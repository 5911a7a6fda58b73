#!/usr/bin/env python3
"""loop: regulator and clamp loop gains by double injection, around the operating point."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tulipring import loopgain, spice, vco, waveform

# Breaks: the regulator at the amplifier's vrep input, the clamp at its vring sense input, and both
# loops together at vg, where vctrl near vclamp puts both input pairs near balance.
REGULATOR = [0.4, 0.6, 0.85, 1.2]
HANDOVER = [1.15, 1.2, 1.25, 1.3]
CLAMP = [1.3, 3.3]


def measure(corner, name, control, instance, pin, load_net, drive_net):
    """Margin with `pin` of `instance` moved to load_net, split from drive_net by the injection sources."""

    def circuit(level):
        return f"""
{spice.supplies(corner)}
venable en 0 {corner.vdd}
vcontrol control 0 {level}
rcontrol control vctrl 1k
{spice.flat_top(corner, split={(instance, pin): load_net})}
vbreak {load_net} {drive_net} dc 0 ac {{injv}}
ibreak 0 {drive_net} dc 0 ac {{inji}}
.param injv=1 inji=0
"""

    body = circuit(control) + f"""
.control
set num_threads=1
ac dec 20 1e3 1e10
let vl_re = real(v({load_net}))
let vl_im = imag(v({load_net}))
let vd_re = real(v({drive_net}))
let vd_im = imag(v({drive_net}))
let iv_re = real(i(vbreak))
let iv_im = imag(i(vbreak))
set wr_singlescale
set wr_vecnames
wrdata {name}_v.txt vl_re vl_im vd_re vd_im iv_re iv_im
alterparam injv=0
alterparam inji=1
reset
ac dec 20 1e3 1e10
let iv_re = real(i(vbreak))
let iv_im = imag(i(vbreak))
wrdata {name}_i.txt iv_re iv_im
.endc
"""
    # an operating point that fails on its own is taken again from those of the same circuit at 1.0 V,
    # at 1.3 V and at its own level, each seeding the next
    spice.run(corner, name, body, f"loop {name}", seeds=vco.seeds(corner, control, circuit, vco.SEED_LEVELS))
    first = waveform.read_wrdata(corner.folder / f"{name}_v.txt")
    second = waveform.read_wrdata(corner.folder / f"{name}_i.txt")
    freq = first["frequency"]
    gain = loopgain.double_injection(first["vl_re"] + 1j * first["vl_im"], first["vd_re"] + 1j * first["vd_im"],
                                     first["iv_re"] + 1j * first["iv_im"], second["iv_re"] + 1j * second["iv_im"])
    return loopgain.margin(freq, gain)


def main():
    corner = spice.Corner()
    regulator, clamp = [], []
    for control in REGULATOR:
        ugf, pm = measure(corner, f"reg{round(control * 100):03d}", control, "xamp", "vrep", "vrep_a", "vrep")
        regulator.append((f"regulator at vrep, vctrl {control:.2f} V", ugf, pm))
    for control in HANDOVER:
        ugf, pm = measure(corner, f"vg{round(control * 100):03d}", control, "xcore", "vg", "vg_core", "vg")
        regulator.append((f"both loops at vg, vctrl {control:.2f} V", ugf, pm))
    for control in CLAMP:
        ugf, pm = measure(corner, f"clamp{round(control * 100):03d}", control, "xamp", "vring", "vring_a", "vring")
        clamp.append((f"clamp at its vring sense, vctrl {control:.2f} V", ugf, pm))

    for label, ugf, pm in regulator + clamp:
        print(f"{label}: crossover {ugf / 1e6:.2f} MHz, margin {pm:.1f} deg")
    print(f"pm_deg = {loopgain.worst(regulator)[2]:.2f}")
    print(f"clamp_pm_deg = {loopgain.worst(clamp)[2]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"loop: {error}")
