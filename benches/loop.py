#!/usr/bin/env python3
"""loop: regulator and clamp loop gains by double injection, around the operating point."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tulipring import loopgain, spice, waveform

# Breaks: the regulator at the amplifier's vrep input, the clamp at its vring sense input, and both
# loops together at vg, where vctrl near vclamp puts both input pairs near balance.
REGULATOR = [0.4, 0.6, 0.85, 1.2]
HANDOVER = [1.15, 1.2, 1.25, 1.3]
CLAMP = [1.3, 3.3]


def blocks(nets):
    """The top level's blocks, with the nets that a break splits named apart."""
    return f"""
xshift vdd33 vdd 0 en en33 en33b tulip_level_shift
xbias vdd33 0 en33 en33b vclamp vsink iea tulip_bias
xamp vdd33 0 en33 en33b iea vctrl {nets['vrep_amp']} {nets['vring_amp']} vclamp {nets['vg_amp']} tulip_error_amp
xcore vdd33 0 {nets['vg_core']} vsink vring vrep vp tulip_core
xshaper vdd 0 vp shaped tulip_shaper
xbuffer vdd 0 shaped clk tulip_buffer
xdecap1 vring 0 cap_cmim w=75e-6 l=75e-6 m=1
xdecap2 vring 0 cap_cmim w=75e-6 l=75e-6 m=1
xrepcap vrep 0 cap_cmim w=37.5e-6 l=37.5e-6 m=1
"""


def measure(corner, name, control, pin, load_net, drive_net):
    """Margin with the block pin `pin` moved to load_net, split from drive_net by the injection sources."""
    nets = dict(vrep_amp="vrep", vring_amp="vring", vg_amp="vg", vg_core="vg")
    nets[pin] = load_net
    body = f"""
{spice.supplies(corner)}
venable en 0 {corner.vdd}
vcontrol control 0 {control}
rcontrol control vctrl 1k
{blocks(nets)}
vbreak {load_net} {drive_net} dc 0 ac {{injv}}
ibreak 0 {drive_net} dc 0 ac {{inji}}
.param injv=1 inji=0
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
    spice.run(corner, name, body, f"loop {name}")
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
        ugf, pm = measure(corner, f"reg{round(control * 100):03d}", control, "vrep_amp", "vrep_a", "vrep")
        regulator.append((f"regulator at vrep, vctrl {control:.2f} V", ugf, pm))
    for control in HANDOVER:
        ugf, pm = measure(corner, f"vg{round(control * 100):03d}", control, "vg_core", "vg_core", "vg")
        regulator.append((f"both loops at vg, vctrl {control:.2f} V", ugf, pm))
    for control in CLAMP:
        ugf, pm = measure(corner, f"clamp{round(control * 100):03d}", control, "vring_amp", "vring_a", "vring")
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
