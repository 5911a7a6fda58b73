#!/usr/bin/env python3
"""tune: the whole VCO's tuning curve, a coarse staircase of vctrl walking down and a fine one walking up."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tulipring import spice, vco, waveform

COARSE = [1.3, 1.2, 1.1, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4]
FINE_STEP = 0.02
BAND = (1.0e9, 2.0e9)

# Hold times per level. The first level starts the ring from the operating point.
FIRST = 40e-9
FINE_FIRST = 60e-9
COARSE_HOLD = 30e-9
FINE_HOLD = 24e-9
WINDOW = 10e-9


def fine_levels(coarse):
    """20 mV steps from the coarse level above the band to the one below it."""
    freqs = [point["ring"].freq_hz for point in coarse]
    above = [p["vctrl"] for p, f in zip(coarse, freqs) if f >= BAND[1]]
    below = [p["vctrl"] for p, f in zip(coarse, freqs) if 0 < f <= BAND[0]]
    top = min(above) if above else coarse[0]["vctrl"]
    bottom = max(below) if below else coarse[-1]["vctrl"]
    count = int(round((top - bottom) / FINE_STEP))
    return [round(top - FINE_STEP * index, 4) for index in range(count + 1)]


def main():
    corner = spice.Corner()
    coarse = vco.staircase(corner, "coarse", COARSE, FIRST, COARSE_HOLD, WINDOW)
    vco.report(coarse, "coarse")
    # walking up from its own operating point, the fine staircase never waits for the clamp to let go
    fine = vco.staircase(corner, "fine", fine_levels(coarse)[::-1], FINE_FIRST, FINE_HOLD, WINDOW, lead=False)
    vco.report(fine, "fine")

    curve = sorted(coarse + fine, key=lambda point: -point["vctrl"])
    running = [point["ring"].status == "running" for point in curve]
    freqs = [point["ring"].freq_hz for point in curve]
    f_low = waveform.low_end([p["vctrl"] for p in curve], freqs, running)

    fine_running = [p for p in fine if p["ring"].status == "running"]
    ratio = waveform.gain_ratio([p["vctrl"] for p in fine_running], [p["ring"].freq_hz for p in fine_running],
                                *BAND)
    in_band = [p for p in fine_running if BAND[0] <= p["ring"].freq_hz <= BAND[1]]
    duties = [100 * p["clock"].duty if p["clock"].status == "running" else 0.0 for p in in_band]
    duty_low, duty_high = waveform.duty_extremes([p["ring"].freq_hz for p in in_band], duties, *BAND)

    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {coarse[0]['clock'].freq_hz / 1e9:.4f}")
    print(f"kvco_ratio = {ratio:.4f}")
    print(f"duty_min_pct = {duty_low:.3f}")
    print(f"duty_max_pct = {duty_high:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"tune: {error}")
