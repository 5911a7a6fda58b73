#!/usr/bin/env python3
"""Level shifter power-up default: vdd held at 0 while vdd33 ramps to 3.6 V, at every corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

import numpy as np

from tulipring import spice, vco, waveform

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RAMPS = {"1us": 1e-6, "100us": 100e-6}
LIMIT = 0.3
HOLD = 200e-9
CURRENT_LIMIT = 1e-6
# the vdd-absent detector's pull-up stack is the only path it adds from vdd33
STATIC_LIMIT = 100e-9
DELAY_CORNERS = ("ss_cold", "ff_hot")
ENABLE_AT = 5e-9
DISABLE_AT = 65e-9


def folder(corner_name):
    return spice.ROOT / "build" / "extra" / "powerup" / corner_name


def shifter_alone():
    worst = 0.0
    for corner_name in CORNERS:
        corner = spice.standalone(corner_name, folder(corner_name))
        for label, ramp in RAMPS.items():
            body = f"""
vsupply33 vdd33 0 pwl(0 0 {ramp:.3e} 3.6)
vsupply vdd 0 0
venable en 0 0
xshift vdd33 vdd 0 en en33 en33b tulip_level_shift
cload33 en33 0 30f
cload33b en33b 0 30f
.control
set num_threads=1
tran {ramp / 2000:.3e} {ramp:.3e} 0 {ramp / 2000:.3e} uic
set wr_singlescale
set wr_vecnames
wrdata ramp_{label}.txt v(en33) v(en33b)
.endc
"""
            spice.run(corner, f"ramp_{label}", body, f"level shifter power-up, {label} ramp")
            data = waveform.read_wrdata(corner.folder / f"ramp_{label}.txt")
            peak = float(np.max(data["v(en33)"]))
            worst = max(worst, peak)
            print(f"{corner_name}, level shifter alone, {label} ramp: en33 peak {peak * 1e3:.1f} mV, "
                  f"en33b at the end {data['v(en33b)'][-1]:.3f} V")
    return worst


def whole_vco():
    """Nothing may conduct from vdd33 once the ramp is over."""
    worst, drawn = 0.0, 0.0
    for corner_name in CORNERS:
        corner = spice.standalone(corner_name, folder(corner_name))
        for label, ramp in RAMPS.items():
            # the slow ramp holds longer, so that its coarser step still leaves samples to read
            hold = max(HOLD, ramp / 10)
            step = ramp / 1000
            body = f"""
vsupply33 vdd33 0 pwl(0 0 {ramp:.3e} 3.6)
vsupply vdd 0 0
venable en 0 0
vcontrol vctrl 0 1.3
cload clk 0 100f
xvco vdd33 vdd 0 vctrl en clk tulip_vco
.control
set num_threads=1
tran {step:.3e} {ramp + hold:.3e} 0 {step:.3e} uic
set wr_singlescale
set wr_vecnames
wrdata vco_ramp_{label}.txt v(xvco.en33) v(xvco.vring) v(xvco.vg) i(vsupply33)
.endc
"""
            spice.run(corner, f"vco_ramp_{label}", body, f"whole VCO power-up with vdd absent, {label} ramp")
            data = waveform.read_wrdata(corner.folder / f"vco_ramp_{label}.txt")
            late = data["time"] >= ramp + hold / 2
            current = float(np.max(np.abs(data["i(vsupply33)"][late])))
            peak = float(np.max(data["v(xvco.en33)"]))
            drawn = max(drawn, current)
            worst = max(worst, peak)
            print(f"{corner_name}, whole VCO, {label} ramp: en33 peak {peak * 1e3:.1f} mV, vring peak "
                  f"{np.max(data['v(xvco.vring)']) * 1e3:.1f} mV, vg peak {np.max(data['v(xvco.vg)']) * 1e3:.1f} mV, "
                  f"vdd33 current after the ramp {current * 1e9:.1f} nA")
    return worst, drawn


def static_current():
    """Current from vdd33 into the level shifter alone with vdd up, disabled and enabled."""
    worst = 0.0
    for corner_name in CORNERS:
        corner = spice.standalone(corner_name, folder(corner_name))
        for state, enable in (("disabled", 0.0), ("enabled", corner.vdd)):
            # a short transient after the operating point, because a latch can sit anywhere in the op alone
            body = f"""
vsupply33 vdd33 0 {corner.vdd33}
vsupply vdd 0 {corner.vdd}
venable en 0 {enable}
xshift vdd33 vdd 0 en en33 en33b tulip_level_shift
cload33 en33 0 30f
cload33b en33b 0 30f
.control
set num_threads=1
tran 1n 200n
meas tran idle avg i(vsupply33) from=100n to=200n
meas tran en33 find v(en33) at=200n
print idle en33
.endc
"""
            output = spice.run(corner, f"static_{state}", body, f"level shifter static current, {state}")
            found = spice.figures(output, ["idle", "en33"])
            current = abs(found["idle"])
            worst = max(worst, current)
            print(f"{corner_name}, level shifter alone, vdd up, {state}: vdd33 current {current * 1e9:.1f} nA, "
                  f"en33 {found['en33']:.3f} V")
    return worst


def enable_delays():
    """Delay from en (50 %) to en33 and en33b (50 %), with the whole VCO as the load."""
    for corner_name in DELAY_CORNERS:
        corner = spice.standalone(corner_name, folder(corner_name))
        vdd = corner.vdd
        enable = (f"pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + 100e-12:.3e} {vdd} {DISABLE_AT:.3e} {vdd} "
                  f"{DISABLE_AT + 100e-12:.3e} 0)")
        probes = ["v(en)", "v(xvco.en33)", "v(xvco.en33b)"]
        body = vco.fixture(corner, vco.START, enable) + vco.transient(DISABLE_AT + 20e-9, "enable", probes, "20p")
        spice.run(corner, "enable", body, "enable and disable delay, whole VCO")
        data = waveform.read_wrdata(corner.folder / "enable.txt")
        time = data["time"]
        on = waveform.crossings(time, data["v(en)"], vdd / 2, "rise")[0]
        off = waveform.crossings(time, data["v(en)"], vdd / 2, "fall")[0]

        def delay(node, edge, start):
            found = [moment for moment in waveform.crossings(time, data[node], corner.vdd33 / 2, edge)
                     if moment > start]
            if not found:
                raise waveform.WaveformError(f"{corner_name}: {node} has no {edge} after {start * 1e9:.1f} ns")
            return found[0] - start

        print(f"{corner_name}, whole VCO, enable: en33 rises after {delay('v(xvco.en33)', 'rise', on) * 1e9:.3f} ns, "
              f"en33b falls after {delay('v(xvco.en33b)', 'fall', on) * 1e9:.3f} ns")
        print(f"{corner_name}, whole VCO, disable: en33 falls after {delay('v(xvco.en33)', 'fall', off) * 1e9:.3f} ns, "
              f"en33b rises after {delay('v(xvco.en33b)', 'rise', off) * 1e9:.3f} ns")


def main():
    alone = shifter_alone()
    inside, drawn = whole_vco()
    worst = max(alone, inside)
    print(f"en33 stays under {LIMIT} V: {'yes' if worst < LIMIT else 'no'} (worst {worst * 1e3:.1f} mV)")
    print(f"vdd33 current after the ramp stays under {CURRENT_LIMIT * 1e6:g} uA: "
          f"{'yes' if drawn < CURRENT_LIMIT else 'no'} (worst {drawn * 1e9:.1f} nA)")

    static = static_current()
    print(f"level shifter current from vdd33 with vdd up stays under {STATIC_LIMIT * 1e9:g} nA: "
          f"{'yes' if static < STATIC_LIMIT else 'no'} (worst {static * 1e9:.1f} nA)")

    enable_delays()
    return 0 if worst < LIMIT and drawn < CURRENT_LIMIT and static < STATIC_LIMIT else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"powerup: {error}")
