#!/usr/bin/env python3
"""cosim: the PLL logic in d_cosim behind the transistor prescaler, driven by a 100 MHz reference and a VCO
clock source; checks the divider's count and the detector's pulses."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import spice, waveform
from tulipring.logic import RTL, ROOT, LogicError, detector_errors, divider_cycles, pulses, run

HARNESS = ROOT / "spice" / "tulip_pll_logic.spice"
WRAPPER = ROOT / "rtl" / "tulip_pll_cosim.sv"

# (name, VCO clock in Hz, ratio): locked at 2.0 GHz, feedback at half and at twice the reference
CASES = [("locked", 2.0e9, 10), ("slow", 1.0e9, 10), ("fast", 2.0e9, 5)]
REFERENCE_HZ = 100e6
STOP = 160e-9
WINDOW = (70e-9, 130e-9)
TOLERANCE = 50e-12


def body(corner, program, f_vco, ratio):
    vdd = corner.vdd
    period = 1 / f_vco
    bits = "\n".join(f"vratio{bit} ratio{bit} 0 {vdd if ratio >> bit & 1 else 0}" for bit in range(4))
    return f"""
.include {HARNESS}
.model tulip_pll_cosim d_cosim simulation="ivlng" sim_args=["{program}"] delay=1p
vsupply vdd 0 {vdd}

* reference and VCO clock with real edges through their source resistance, the clock into the VCO's load
vreference source_reference 0 pulse(0 {vdd} 3n 50p 50p {0.5 / REFERENCE_HZ - 50e-12:.4g} {1 / REFERENCE_HZ:.4g})
rreference source_reference reference 50
vclock source_clock 0 pulse(0 {vdd} 0.2n 30p 30p {period / 2 - 30e-12:.4g} {period:.4g})
rclock source_clock clk 100
cclock clk 0 90f
vreset source_reset 0 pwl(0 0 5n 0 5.1n {vdd})
rreset source_reset reset_n 1k
{bits}

xprescaler vdd 0 clk prescaled tulip_prescaler
xlogic vdd 0 reference prescaled reset_n ratio0 ratio1 ratio2 ratio3 up down divided tulip_pll_logic

.control
set num_threads=1
tran 5p {STOP}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(reference) v(prescaled) v(divided) v(up) v(down)
.endc
"""


def check(columns, level, f_vco, ratio):
    t = columns["time"]
    if t[-1] < STOP * 0.999:
        raise waveform.TruncatedError(f"the run stopped at {t[-1] * 1e9:.1f} ns")
    divided_rises = waveform.crossings(t, columns["v(divided)"], level, "rise")
    cycles = divider_cycles(divided_rises, f_vco, WINDOW[0])
    errors = [f"divided period of {value:.3f} VCO cycles" for value in cycles if abs(value - 2 * ratio) > 0.05]
    errors += detector_errors(waveform.crossings(t, columns["v(reference)"], level, "rise"),
                              waveform.crossings(t, columns["v(divided)"], level, "fall"),
                              pulses(t, columns["v(up)"], level), pulses(t, columns["v(down)"], level),
                              WINDOW, TOLERANCE)
    return float(np.mean(cycles)), errors


def main():
    corner = spice.Corner()
    program = corner.folder / "tulip_pll_cosim.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, RTL), str(WRAPPER)],
        corner.folder / "iverilog.log", timeout=120)

    failures = 0
    for name, f_vco, ratio in CASES:
        spice.run(corner, name, body(corner, program, f_vco, ratio), f"cosim {name}")
        columns = waveform.read_wrdata(corner.folder / "waves.txt")
        (corner.folder / "waves.txt").rename(corner.folder / f"{name}.txt")
        cycles, errors = check(columns, corner.vdd / 2, f_vco, ratio)
        for error in errors:
            print(f"{name}: {error}")
        failures += len(errors)
        print(f"vco_cycles_{name} = {cycles:.3f}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, spice.SimulationError, waveform.WaveformError) as err:
        print(f"cosim: {err}", file=sys.stderr)
        sys.exit(1)
