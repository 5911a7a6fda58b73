#!/usr/bin/env python3
"""Level shifter power-up default: vdd held at 0 while vdd33 ramps to 3.6 V, at every corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

import numpy as np

from tulipring import spice, waveform

RAMPS = {"1us": 1e-6, "100us": 100e-6}
LIMIT = 0.3
HOLD = 200e-9
CURRENT_LIMIT = 1e-6


def main():
    worst = 0.0
    for corner_name in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        corner = spice.standalone(corner_name, spice.ROOT / "build" / "extra" / "powerup" / corner_name)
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
            print(f"{corner_name}, vdd33 ramp {label}: en33 peak {peak * 1e3:.1f} mV, "
                  f"en33b at the end {data['v(en33b)'][-1]:.3f} V")
    print(f"en33 stays under {LIMIT} V: {'yes' if worst < LIMIT else 'no'} (worst {worst * 1e3:.1f} mV)")

    # the whole VCO with vdd absent: nothing may conduct from vdd33 once the ramp is over
    drawn = 0.0
    for corner_name in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        corner = spice.standalone(corner_name, spice.ROOT / "build" / "extra" / "powerup" / corner_name)
        body = f"""
vsupply33 vdd33 0 pwl(0 0 1e-6 3.6)
vsupply vdd 0 0
venable en 0 0
vcontrol vctrl 0 1.3
cload clk 0 100f
xvco vdd33 vdd 0 vctrl en clk tulip_vco
.control
set num_threads=1
tran 1n {1e-6 + HOLD:.3e} 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata vco_ramp.txt v(xvco.en33) v(xvco.vring) v(xvco.vg) i(vsupply33)
.endc
"""
        spice.run(corner, "vco_ramp", body, "whole VCO power-up with vdd absent")
        data = waveform.read_wrdata(corner.folder / "vco_ramp.txt")
        late = data["time"] >= 1e-6 + HOLD / 2
        current = float(np.max(np.abs(data["i(vsupply33)"][late])))
        drawn = max(drawn, current)
        worst = max(worst, float(np.max(data["v(xvco.en33)"])))
        print(f"{corner_name}, whole VCO, 1us ramp: en33 peak {np.max(data['v(xvco.en33)']) * 1e3:.1f} mV, vring peak "
              f"{np.max(data['v(xvco.vring)']) * 1e3:.1f} mV, vg peak {np.max(data['v(xvco.vg)']) * 1e3:.1f} mV, "
              f"vdd33 current after the ramp {current * 1e9:.1f} nA")
    print(f"vdd33 current after the ramp stays under {CURRENT_LIMIT * 1e6:g} uA: "
          f"{'yes' if drawn < CURRENT_LIMIT else 'no'} (worst {drawn * 1e9:.1f} nA)")
    return 0 if worst < LIMIT and drawn < CURRENT_LIMIT else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"powerup: {error}")
