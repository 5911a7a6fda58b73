#!/usr/bin/env python3
"""Divide-by-2 prescaler alone: highest input frequency that it halves, and its output's high phase at 2 GHz,
at the corners and at the crossings of the supply and temperature ranges."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

import numpy as np

from tulipring import spice, waveform

# (process, vdd, temp): the four corners, then slow and cold with a high rail and fast and hot with a low one
CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_cold": ("ss", 1.08, -20),
    "ss_hot": ("ss", 1.08, 100),
    "ff_hot": ("ff", 1.32, 100),
    "ss_cold_high": ("ss", 1.32, -20),
    "ff_hot_low": ("ff", 1.08, 100),
}
FREQUENCIES = [1.0e9, 2.0e9, 3.0e9, 4.0e9, 4.5e9, 5.0e9, 6.0e9]
DUTIES = [0.45, 0.5, 0.55]
CYCLES = 40


def corner_for(name, folder):
    process, vdd, temp = CORNERS[name]
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    header = folder / "header.spice"
    header.write_text(f"* {name}\n.lib {models}/models/cornerMOSlv.lib mos_{process}\n.temp {temp}\n"
                      f".option method=gear reltol=1e-4 rshunt=1e12\n.param vdd={vdd}\n")
    netlist = spice.ROOT / "build" / "netlist" / "tulip_prescaler.spice"
    if not netlist.exists():
        raise spice.SimulationError(f"{netlist} not built: run make netlists")
    (folder / ".spiceinit").write_text("".join(f"osdi {models}/osdi/{model}.osdi\n"
                                               for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return spice.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                         "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(vdd),
                         "SIGNOFF_VDD33": "3.3", "SIGNOFF_TEMP": str(temp)})


def halves(corner, f_in, duty):
    """Output to input period ratio, and the output's high phase as a fraction of its period."""
    period = 1 / f_in
    stop = 0.2e-9 + CYCLES * period
    body = f"""
vsupply vdd 0 {corner.vdd}
vclock source 0 pulse(0 {corner.vdd} 0.2n 30p 30p {duty * period - 30e-12:.4g} {period:.4g})
rclock source clk 100
cclock clk 0 90f
xprescaler vdd 0 clk prescaled tulip_prescaler
* the logic's clock buffer and its wire
cprescaled prescaled 0 15f
.control
set num_threads=1
tran 2p {stop:.4g}
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(clk) v(prescaled)
.endc
"""
    spice.run(corner, "sweep", body, "prescaler sweep")
    data = waveform.read_wrdata(corner.folder / "sweep.txt")
    t = data["time"]
    level = corner.vdd / 2
    start = 0.2e-9 + 6 * period
    rises_in = waveform.crossings(t, data["v(clk)"], level, "rise")
    rises_out = waveform.crossings(t, data["v(prescaled)"], level, "rise")
    falls_out = waveform.crossings(t, data["v(prescaled)"], level, "fall")
    rises_in, rises_out = rises_in[rises_in > start], rises_out[rises_out > start]
    if rises_out.size < 3:
        return 0.0, 0.0
    ratio = np.mean(np.diff(rises_out)) / np.mean(np.diff(rises_in))
    falls = np.array([falls_out[falls_out > rise][0] for rise in rises_out[:-1] if (falls_out > rise).any()])
    high = float(np.mean(falls - rises_out[:falls.size]) / np.mean(np.diff(rises_out)))
    return float(ratio), high


def main(names):
    for name in names:
        corner = corner_for(name, spice.ROOT / "build" / "extra" / "prescaler" / name)
        highest = 0.0
        for f_in in FREQUENCIES:
            ratio, _ = halves(corner, f_in, 0.5)
            if abs(ratio - 2) > 1e-3:
                break
            highest = f_in
        phases = []
        for duty in DUTIES:
            ratio, high = halves(corner, 2.0e9, duty)
            if abs(ratio - 2) > 1e-3:
                raise spice.SimulationError(f"{name}: divides by {ratio:.3f} at 2 GHz and {duty:.0%} duty")
            phases.append(high)
        print(f"{name}: halves up to {highest / 1e9:.1f} GHz of the {', '.join(f'{f / 1e9:g}' for f in FREQUENCIES)} "
              f"GHz tried; at 2 GHz and 45, 50, 55 % input duty the output is high for "
              f"{', '.join(f'{100 * phase:.1f}' for phase in phases)} % of its period", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or list(CORNERS)))
