#!/usr/bin/env python3
"""logic: the PLL closed around the VCO model, with the logic in d_cosim; prints failures."""

import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from tulipring import pll, spice, waveform
from tulipring.logic import RTL, ROOT, LogicError, detector_errors, pulses, reference_and_reset, run

HARNESS = ROOT / "spice" / "tulip_pll_logic.spice"
WRAPPER = ROOT / "benches" / "logic" / "tulip_pll_bench_cosim.sv"
PARAMETERS = ROOT / "model" / "params"

REFERENCE_HZ = 100e6
PRESCALE = 2
ENABLE_AT = 2e-9
RESET_AT = 5e-9

# Each run starts cold (VCO stopped, filter discharged, vctrl at 0 V), locks, and is then moved to a
# second channel: (first ratio, second ratio, time of the change, end of the run).
RUNS = [(5, 10, 7.0e-6, 10.0e-6), (10, 5, 7.0e-6, 10.0e-6), (7, 8, 7.0e-6, 9.5e-6)]

# A cold start slews vctrl across the 93 pF filter at the pump's 21 uA, about 4 us to the top channel, and
# then settles; a change of channel slews at most 0.15 V.
COLD_LOCK_CYCLES = 650
CHANGE_LOCK_CYCLES = 300
LOCK_RUN = 50
# The RTL clears the detector in zero time, so a pulse under about 25 ps does not reach the pump, and the
# loop can rest up to 25 ps off (finding L2, open). Lock takes 50 ps until the clear has its designed delay.
PHASE_LIMIT = 50e-12
VCTRL_LIMITS = (0.4, 1.3)
# the new ratio passes two reference registers, the table and two prescaled registers before it counts
CHANGE_SETTLE = 6 / REFERENCE_HZ
# The divider is judged once the VCO runs (this many periods in a row under a reference period), from its
# third period on, because the first two after the prescaled reset releases divide by the reset ratio of 2
# while the start state arrives.
CLOCK_WARMUP = 8
DIVIDER_SKIP = 2
DETECTOR_TOLERANCE = 50e-12
# A detector pulse under about this width does not pass the output bridge's 30 ps edge, so an input edge
# this close to the other input's needs none.
COINCIDENT = 40e-12
FEEDBACK_LAG = 100e-12

# The pump, a current source with the transistor pump's tt current (pump bench), whose transistors cost
# some 60 s of CPU a microsecond here; doc/runs.rst has the closed loop with every block as transistors.
PUMP_CURRENT = 21.3e-6


def body(corner, program, parameters, first, second, change, stop):
    vdd = corner.vdd
    bits = []
    for bit in range(4):
        before, after = (vdd if first >> bit & 1 else 0), (vdd if second >> bit & 1 else 0)
        bits.append(f"vratio{bit} ratio{bit} 0 pwl(0 {before} {change:.6e} {before} {change + 50e-12:.6e} {after})")
    switch = f"(0.5 + 0.5 * tanh((v({{node}}) - {vdd / 2}) / 0.05))"
    return f"""
.include {HARNESS}
.include {parameters}
.model tulip_pll_cosim d_cosim simulation="ivlng" sim_args=["{program}"] delay=1p
{spice.supplies(corner)}
venable enable 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + 100e-12:.4e} {vdd})
renable enable en 1k
nvco vdd33 vdd 0 vctrl en clk tulipmodel

* reference and reset through their source resistance, ratio changed as one word
{reference_and_reset(vdd, REFERENCE_HZ, RESET_AT)}{chr(10).join(bits)}
xlogic vdd 0 reference clk reset_n ratio0 ratio1 ratio2 ratio3 up down divided tulip_pll_logic

* pump and loop filter, from cold
bpump vdd33 vctrl i = {PUMP_CURRENT:.4e} * ({switch.format(node="up")} * (0.5 + 0.5 * tanh((v(vdd33) - 0.4 - v(vctrl)) / 0.05))
+ - {switch.format(node="down")} * (0.5 + 0.5 * tanh((v(vctrl) - 0.1) / 0.02)))
xfilter vctrl 0 tulip_loop_filter
.ic v(vctrl)=0 v(xfilter.mid)=0

.control
set num_threads=1
set numdgt=12
save v(clk) v(reference) v(divided) v(up) v(down) v(vctrl)
tran 100p {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(reference) v(divided) v(up) v(down) v(vctrl)
.endc
"""


def check(name, columns, level, first, second, change, stop):
    """Failures of one run, each printed, and its lock figures."""
    t = columns["time"]
    if t[-1] < stop * 0.999:
        raise waveform.TruncatedError(f"{name}: the run stopped at {t[-1] * 1e9:.1f} ns")
    reference = waveform.crossings(t, columns["v(reference)"], level, "rise")
    clock_rises = waveform.crossings(t, columns["v(clk)"], level, "rise")
    divided_falls = waveform.crossings(t, columns["v(divided)"], level, "fall")
    feedback = pll.feedback_edges(clock_rises, divided_falls, FEEDBACK_LAG)

    errors = []
    running = pll.running_from(clock_rises, CLOCK_WARMUP, 1 / REFERENCE_HZ)
    later = feedback[feedback >= running]
    if later.size <= DIVIDER_SKIP:
        raise waveform.WaveformError(f"{name}: the divider gives {later.size} edges once the VCO runs")
    errors += pll.divider_errors(clock_rises, feedback, PRESCALE * first, later[DIVIDER_SKIP], change)
    errors += pll.divider_errors(clock_rises, feedback, PRESCALE * second, change + CHANGE_SETTLE, stop)
    errors += detector_errors(reference, divided_falls, pulses(t, columns["v(up)"], level),
                              pulses(t, columns["v(down)"], level), (RESET_AT + 20e-9, stop - 20e-9),
                              DETECTOR_TOLERANCE, COINCIDENT, feedback)

    segments = [pll.Segment(f"{name} cold start at ratio {first}", first, RESET_AT, change, COLD_LOCK_CYCLES),
                pll.Segment(f"{name} change {first} to {second}", second, change, stop, CHANGE_LOCK_CYCLES)]
    for segment in segments:
        lock = pll.judge(segment, reference, feedback, clock_rises, t, columns["v(vctrl)"], 1 / REFERENCE_HZ,
                         PRESCALE * segment.ratio, PHASE_LIMIT, LOCK_RUN, VCTRL_LIMITS)
        errors += lock.errors
        target = PRESCALE * segment.ratio * REFERENCE_HZ
        if lock.lock_time is None:
            print(f"{segment.name}: {target / 1e9:.1f} GHz not locked, peak {lock.peak_hz / 1e9:.1f} GHz")
            continue
        print(f"{segment.name}: {target / 1e9:.1f} GHz locked after {lock.lock_cycle} reference cycles "
              f"({(lock.lock_time - segment.start) * 1e6:.2f} us), peak {lock.peak_hz / 1e9:.1f} GHz in a reference "
              f"cycle, worst phase error after lock {lock.worst_phase * 1e12:.1f} ps, vctrl "
              f"{lock.vctrl_range[0]:.3f} to {lock.vctrl_range[1]:.3f} V")
    return errors


def main():
    corner = spice.Corner()
    began = clock.time()
    parameters = PARAMETERS / f"{corner.name}.model"
    if not parameters.exists():
        raise spice.SimulationError(f"{parameters} is missing: run make model-params")
    print(f"model parameters from {parameters.relative_to(ROOT)}: {parameters.read_text().splitlines()[0]}")
    program = corner.folder / "tulip_pll_bench_cosim.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, RTL), str(WRAPPER)],
        corner.folder / "iverilog.log", timeout=120)

    failures = 0
    for first, second, change, stop in RUNS:
        name = f"run_{first}_{second}"
        spice.run(corner, name, body(corner, program, parameters, first, second, change, stop),
                  f"PLL from cold at ratio {first}, then ratio {second}")
        (corner.folder / "waves.txt").rename(corner.folder / f"{name}.txt")
        columns = waveform.read_wrdata(corner.folder / f"{name}.txt")
        errors = check(name, columns, corner.vdd / 2, first, second, change, stop)
        for error in errors[:20]:
            print(f"{name}: {error}")
        if len(errors) > 20:
            print(f"{name}: {len(errors) - 20} more")
        failures += len(errors)
    print(f"lock: {LOCK_RUN} consecutive reference cycles with {PRESCALE} x ratio VCO edges and |phase error| "
          f"under {PHASE_LIMIT * 1e12:.0f} ps, within {COLD_LOCK_CYCLES} cycles of reset and "
          f"{CHANGE_LOCK_CYCLES} of a change")
    print(f"logic bench: {clock.time() - began:.0f} s")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, spice.SimulationError, waveform.WaveformError) as err:
        print(f"logic: {err}", file=sys.stderr)
        sys.exit(1)
