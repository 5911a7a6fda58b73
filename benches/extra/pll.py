#!/usr/bin/env python3
"""The PLL with every block as transistors (the drawn core extracted), enabled from the VCO stopped at tt."""

import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

import numpy as np

from tulipring import pll, spice, waveform
from tulipring.logic import RTL, LogicError, reference_and_reset, run

ROOT = spice.ROOT
HARNESS = ROOT / "spice" / "tulip_pll_logic.spice"
WRAPPER = ROOT / "rtl" / "tulip_pll_cosim.sv"
EXTRA_CELLS = ["tulip_prescaler", "tulip_charge_pump", "tulip_loop_filter"]

REFERENCE_HZ = 100e6
PRESCALE = 2
RATIO = 7
ENABLE_AT = 2e-9
RESET_AT = 5e-9
# The VCO starts disabled (en low, vring empty) with the filter charged to this level, below the channel's
# 0.84 V, because a cold start from a discharged filter takes some 5 us of slewing, about 3 hours here.
PRECHARGE = 0.80
STOP = 2.5e-6
LOCK_WITHIN = 200
LOCK_RUN = 50
# As in the logic bench: the RTL's immediate clear leaves a dead zone (finding L2, open), which the transistor
# pump widens, so the phase is also judged on how steady it is about its static offset.
PHASE_LIMIT = 50e-12
STEADY_LIMIT = 20e-12
VCTRL_LIMITS = (0.4, 1.3)
FEEDBACK_LAG = 100e-12
# the period jitter seen is taken over the last reference cycles of the run
TAIL_CYCLES = 50


def body(corner, program):
    vdd = corner.vdd
    bits = "\n".join(f"vratio{bit} ratio{bit} 0 {vdd if RATIO >> bit & 1 else 0}" for bit in range(4))
    return f"""
.include {HARNESS}
.model tulip_pll_cosim d_cosim simulation="ivlng" sim_args=["{program}"] delay=1p
vsupply33 supply33 0 {corner.vdd33}
rsupply33 supply33 vdd33 0.5
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* enable, reference and reset through their source resistance
venable source_enable 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + 100e-12:.4e} {vdd})
renable source_enable en 1k
{reference_and_reset(vdd, REFERENCE_HZ, RESET_AT)}{bits}

* the prescaler's input makes up the rest of the clock's 100 fF
xvco vdd33 vdd 0 vctrl en clk tulip_vco
cload clk 0 90f
xprescaler vdd 0 clk prescaled tulip_prescaler
xlogic vdd 0 reference prescaled reset_n ratio0 ratio1 ratio2 ratio3 up down divided tulip_pll_logic
xpump vdd33 vdd 0 up down en vctrl tulip_charge_pump
xfilter vctrl 0 tulip_loop_filter
.ic v(vctrl)={PRECHARGE} v(xfilter.mid)={PRECHARGE}

.control
set num_threads=1
set numdgt=12
save v(clk) v(prescaled) v(reference) v(divided) v(vctrl) v(xvco.vring)
tran 100p {STOP:.4e}
set wr_singlescale
set wr_vecnames
wrdata pll.txt v(clk) v(prescaled) v(reference) v(divided) v(vctrl) v(xvco.vring)
.endc
"""


def main():
    began = clock.time()
    # ngspice lowercases the deck, the path of the cosim program included, so the folder name is lowercase
    corner = spice.standalone("tt", ROOT / "build" / "extra" / "pll" / f"ratio{RATIO}_precharged")
    extra = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in EXTRA_CELLS]
    missing = [str(path) for path in extra if not path.exists()]
    if missing:
        raise spice.SimulationError(f"{', '.join(missing)} not built: run make netlists")
    with open(corner.netlist, "a") as netlist:
        netlist.write("".join(path.read_text() for path in extra))
    corner.cells = corner.netlist.read_text()
    program = corner.folder / "tulip_pll_cosim.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, RTL), str(WRAPPER)],
        corner.folder / "iverilog.log", timeout=120)

    # --reuse reads the waveform of a finished run again, which takes about 50 minutes to make
    if "--reuse" not in sys.argv[1:] or not (corner.folder / "pll.txt").exists():
        spice.run(corner, "pll", body(corner, program), f"PLL as transistors from en at ratio {RATIO}, filter at "
                  f"{PRECHARGE} V")
    data = waveform.read_wrdata(corner.folder / "pll.txt")
    t, level = data["time"], corner.vdd / 2
    if t[-1] < STOP * 0.999:
        raise waveform.TruncatedError(f"the run stopped at {t[-1] * 1e9:.1f} ns")
    reference = waveform.crossings(t, data["v(reference)"], level, "rise")
    clock_rises = waveform.crossings(t, data["v(clk)"], level, "rise")
    # the detector's down flop is set on the prescaled edge that ends each divider period
    prescaled_rises = waveform.crossings(t, data["v(prescaled)"], level, "rise")
    feedback = pll.feedback_edges(prescaled_rises, waveform.crossings(t, data["v(divided)"], level, "fall"),
                                  FEEDBACK_LAG)

    target = PRESCALE * RATIO * REFERENCE_HZ
    tail = reference[-TAIL_CYCLES - 1:]
    edges = clock_rises[(clock_rises >= tail[0]) & (clock_rises <= tail[-1])]
    periods = np.diff(edges)
    freq = (edges.size - 1) / (edges[-1] - edges[0])
    phases = pll.phase_errors(tail, feedback, 1 / REFERENCE_HZ)
    offset = float(np.nanmean(phases))

    # Lock on the phase error itself, as the logic bench takes it, and lock on a steady phase about the
    # static offset of the last cycles, which a transistor pump and the detector's immediate clear leave.
    segment = pll.Segment(f"start at ratio {RATIO}", RATIO, RESET_AT, STOP, LOCK_WITHIN)
    absolute = pll.judge(segment, reference, feedback, clock_rises, t, data["v(vctrl)"], 1 / REFERENCE_HZ,
                         PRESCALE * RATIO, PHASE_LIMIT, LOCK_RUN, VCTRL_LIMITS)
    lock = pll.judge(segment, reference, feedback, clock_rises, t, data["v(vctrl)"], 1 / REFERENCE_HZ,
                     PRESCALE * RATIO, STEADY_LIMIT, LOCK_RUN, VCTRL_LIMITS, offset=offset)
    for error in lock.errors[:20]:
        print(error)
    if absolute.lock_time is None:
        print(f"no lock within |phase error| under {PHASE_LIMIT * 1e12:.0f} ps in {LOCK_WITHIN} reference cycles")
    else:
        print(f"lock within |phase error| under {PHASE_LIMIT * 1e12:.0f} ps after {absolute.lock_cycle} reference "
              f"cycles")
    print(f"target {target / 1e9:.2f} GHz, ratio {RATIO}, reference {REFERENCE_HZ / 1e6:.0f} MHz, en at "
          f"{ENABLE_AT * 1e9:.0f} ns with the filter at {PRECHARGE} V, run of {STOP * 1e6:.1f} us, "
          f"{reference.size} reference cycles")
    if lock.lock_time is not None:
        print(f"steady lock after {lock.lock_cycle} reference cycles ({(lock.lock_time - RESET_AT) * 1e6:.2f} us from "
              f"reset): {LOCK_RUN} cycles in a row with {PRESCALE * RATIO} VCO edges and the phase error within "
              f"{STEADY_LIMIT * 1e12:.0f} ps of the static offset of {offset * 1e12:+.1f} ps, {lock.worst_phase * 1e12:.1f} "
              f"ps at most from it after lock; peak {lock.peak_hz / 1e9:.2f} GHz in a reference cycle")
    else:
        print(f"no steady lock: peak {lock.peak_hz / 1e9:.2f} GHz in a reference cycle")
    print(f"last {TAIL_CYCLES} reference cycles: clock {freq / 1e9:.6f} GHz ({(freq / target - 1) * 1e6:+.1f} ppm), "
          f"phase error {np.nanmean(phases) * 1e12:+.1f} ps mean, {np.nanmax(np.abs(phases)) * 1e12:.1f} ps worst, "
          f"vctrl {np.min(data['v(vctrl)'][t >= tail[0]]):.4f} to {np.max(data['v(vctrl)'][t >= tail[0]]):.4f} V")
    print(f"period jitter seen over {periods.size} periods: {np.std(periods) * 1e15:.0f} fs rms, "
          f"{np.ptp(periods) * 1e12:.2f} ps peak to peak (the devices are silent in transient, so this is what "
          f"the loop and its ripple add, not device noise)")
    print(f"run took {clock.time() - began:.0f} s")
    return 1 if lock.errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"pll: {error}")
