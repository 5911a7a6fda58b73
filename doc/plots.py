#!/usr/bin/env python3
"""Datasheet plots from the folder of a whole signoff run of tulip_ring and of a schematic tune run.

    plots.py build/signoff/tulip_ring doc/ COMMIT build/schematic_tune SCHEMATIC_COMMIT
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from tulipring import fit, pll, waveform  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
STYLE = {"tt": "k-", "ss_cold": "b-", "ss_hot": "r-", "ff_hot": "g-"}
SIZE = (6.0, 3.6)
DPI = 100


def tuning_points(log):
    """{staircase: [(vctrl, clock GHz)]} of every running level that tune printed."""
    points, staircase = {}, None
    for line in log.read_text().splitlines():
        words = line.split()
        if words and words[0].endswith(":") and "vctrl_v" in words:
            staircase = words[0][:-1]
        elif staircase and len(words) == 8 and re.fullmatch(r"\d\.\d{3}", words[0]) and words[6] != "stopped":
            points.setdefault(staircase, []).append((float(words[0]), float(words[5])))
    if sorted(points) != ["coarse", "fine"]:
        raise SystemExit(f"plots: {log} lacks a running coarse or fine staircase")
    return {name: sorted(found) for name, found in points.items()}


def tuning(run, out, commit, schematic, schematic_commit):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = tuning_points(run / "spec" / "tune" / corner / "command.log")
        fine, coarse = points["fine"], points["coarse"]
        axes.plot([p[0] for p in fine], [p[1] for p in fine], STYLE[corner], marker=".", label=corner)
        axes.plot([p[0] for p in coarse], [p[1] for p in coarse], STYLE[corner][0] + ":", marker="o",
                  fillstyle="none", markersize=4)
        drawn = tuning_points(schematic / "spec" / "tune" / corner / "command.log")["coarse"]
        axes.plot([p[0] for p in drawn], [p[1] for p in drawn], STYLE[corner][0] + "--", marker="x", markersize=4)
    axes.axhspan(1.0, 2.0, color="0.9")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk (GHz)")
    axes.set_title(f"Tuning, whole VCO: extracted core (CI run of {commit}), settled 20 mV steps up (solid)\n"
                   f"and the staircase down (dotted); schematic core, staircase down (dashed, {schematic_commit})",
                   fontsize=9)
    axes.grid(True, color="0.8")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "tuning.png", dpi=DPI)


def start(run, out, commit):
    folder = run / "spec" / "start" / "tt"
    cold = sorted(path for path in folder.glob("cold_*.txt") if path.stem != "cold_1300")
    if len(cold) != 1:
        raise SystemExit(f"plots: expected one cold start at the 1.0 GHz point in {folder}, found {len(cold)}")
    data = waveform.read_wrdata(cold[0])
    time = data["time"] * 1e9
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, data["v(clk)"], color="0.6", linewidth=0.5, label="clk")
    axes.plot(time, data["v(xvco.en33)"] / 3.3 * 1.2, "b-", label="en33 (scaled to 1.2 V)")
    axes.plot(time, data["v(xvco.vring)"], "r-", label="vring")
    axes.plot(time, data["v(xvco.vsink)"], "g-", label="vsink")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Start from enable at the 1.0 GHz point, tt (CI run of {commit})", fontsize=9)
    axes.grid(True, color="0.8")
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "start.png", dpi=DPI)


def printed(log, pattern):
    """The groups of the last line of a bench's log that matches pattern."""
    found = [match.groups() for match in map(re.compile(pattern).search, log.read_text().splitlines()) if match]
    if not found:
        raise SystemExit(f"plots: {log} has no line matching {pattern!r}")
    return found[-1]


def pushing(run, out, commit):
    freqs = np.logspace(3, 9, 300)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        line = (run / "spec" / "model" / corner / "tulip_vco.model").read_text().split()
        model = {key: float(value) for key, value in (word.split("=") for word in line if "=" in word)}
        response = [abs(fit.pushing_response(model["push_dc"], model["push_hf"], model["push_tau"], freq))
                    for freq in freqs]
        axes.loglog(freqs / 1e6, np.array(response) / 1e6, STYLE[corner], label=corner)
        static = float(printed(run / "spec" / "push" / corner / "command.log", r"^static_mhz_per_v = (\S+)")[0])
        tone = float(printed(run / "spec" / "model" / corner / "command.log", r"^pushing at 50 MHz: (\S+) MHz/V")[0])
        axes.loglog([1e-3, 50], [static, tone], STYLE[corner][0] + "o", fillstyle="none")
    axes.set_xlabel("frequency on vdd33 (MHz)")
    axes.set_ylabel("pushing (MHz/V)")
    axes.set_title(f"Pushing from vdd33 at 1.5 GHz, CI run of {commit}: the model (lines) and the\n"
                   f"transistors (circles: static from push, drawn at 1 kHz; 50 MHz from the model bench)", fontsize=8)
    axes.grid(True, which="both", color="0.85")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "pushing.png", dpi=DPI)


def locking(run, out, commit):
    data = waveform.read_wrdata(run / "spec" / "logic" / "tt" / "run_5_10.txt")
    time, level = data["time"], 0.6
    reference = waveform.crossings(time, data["v(reference)"], level, "rise")
    counts = pll.count_between(waveform.crossings(time, data["v(clk)"], level, "rise"), reference)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True)
    upper.step(reference[:-1] * 1e6, counts * 0.1, "k-", where="post", linewidth=0.8)
    upper.set_ylabel("clk (GHz)")
    upper.grid(True, color="0.85")
    lower.plot(time * 1e6, data["v(vctrl)"], "b-", linewidth=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True, color="0.85")
    upper.set_title(f"PLL around the model at tt: cold start at 1.0 GHz, then 2.0 GHz from 7 us\n"
                    f"(VCO edges in each 10 ns reference cycle; logic bench, CI run of {commit})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "locking.png", dpi=DPI)


def main():
    run, out, commit, schematic, schematic_commit = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], \
        Path(sys.argv[4]), sys.argv[5]
    tuning(run, out, commit, schematic, schematic_commit)
    start(run, out, commit)
    pushing(run, out, commit)
    locking(run, out, commit)


if __name__ == "__main__":
    main()
