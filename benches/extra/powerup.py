#!/usr/bin/env python3
"""Level shifter power-up default: vdd held at 0 while vdd33 ramps to 3.6 V, at every corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

import numpy as np

from tulipring import spice, waveform

RAMPS = {"1us": 1e-6, "100us": 100e-6}
LIMIT = 0.3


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
    return 0 if worst < LIMIT else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"powerup: {error}")
