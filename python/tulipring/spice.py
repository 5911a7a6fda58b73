"""Write ngspice decks around the sign-off header and netlist, run them, and read back their figures."""

import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "spice" / "tulip_vco.spice"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


class SimulationError(Exception):
    pass


class Corner:
    """The corner that signoff runs this bench at, read from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vdd33 = float(environ["SIGNOFF_VDD33"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff sim or signoff run") from None
        # signoff reads the netlist path to see that the figures are this circuit's
        self.cells = self.netlist.read_text()


def supplies(corner, vdd33=None):
    """Rails through their source resistance, the enable input and the clock load."""
    return f"""
vsupply33 supply33 0 {corner.vdd33 if vdd33 is None else vdd33}
rsupply33 supply33 vdd33 0.5
vsupply supply 0 {corner.vdd}
rsupply supply vdd 0.5
cload clk 0 100f
"""


def run(corner, name, body, title=None, transient_op=False, timeout=1800):
    """Run one deck in the bench's folder and return its log.

    A run whose operating point fell back to a transient one fails, unless the caller checks the result
    itself (transient_op=True).
    """
    deck = corner.folder / f"{name}.sp"
    text = [
        f"* {title or name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {TOP}",
        body.strip(),
        ".end",
    ]
    deck.write_text("\n".join(text) + "\n")
    log = corner.folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=out,
                                   stderr=subprocess.STDOUT)
        # a failed operating point falls back to a transient one, which can leave the bias or a latch dead
        # and, with the ring running, may never finish, so such a run is stopped at once
        waited = 0.0
        while process.poll() is None:
            time.sleep(0.5)
            waited += 0.5
            fell_back = not transient_op and "Transient op started" in log.read_text(errors="replace")
            if fell_back or waited > timeout:
                process.kill()
                process.wait()
                reason = "the operating point failed" if fell_back else f"no result within {timeout} s"
                raise SimulationError(f"{deck.name}: {reason} (see {log})")
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines()
              if line.startswith("Error") or "simulation(s) aborted" in line or "Timestep too small" in line
              or ("Transient op started" in line and not transient_op)]
    if process.returncode != 0 or errors:
        raise SimulationError(f"{deck.name}: {errors[0] if errors else 'ngspice exit ' + str(process.returncode)}"
                              f" (see {log})")
    return output


def figures(output, names):
    """The last value printed under each name; a missing one is an error."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def staircase(levels, first, step):
    """PWL points for a source that holds each level for `step` seconds (the first for `first`)."""
    points, time = [], 0.0
    for index, level in enumerate(levels):
        if index:
            points.append(f"{time:.4e} {levels[index - 1]:.4f}")
            time += 100e-12
        points.append(f"{time:.4e} {level:.4f}")
        time += first if index == 0 else step
    points.append(f"{time:.4e} {levels[-1]:.4f}")
    return " ".join(points), time


def windows(count, first, step, window):
    """Measurement window of each level of a staircase: the last `window` seconds of its hold."""
    spans, end = [], 0.0
    for index in range(count):
        end += (first if index == 0 else step) + (100e-12 if index else 0.0)
        spans.append((end - window, end))
    return spans


def standalone(corner_name, folder):
    """A Corner for runs outside signoff: the kit's model sections for one corner of the locked limits."""
    import tomllib

    limits = tomllib.loads((ROOT / "signoff" / "tulip_ring.limits.toml").read_text())
    table = {row["name"]: row for row in limits["corner"]}
    if corner_name not in table:
        raise SimulationError(f"no corner {corner_name} in the limits; there are {', '.join(table)}")
    row = table[corner_name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    sections = {"res": "typ", "cap": "typ", "hbt": "typ"}
    sections.update({key: row[key] for key in sections if key in row})
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {corner_name}",
        f".lib {models}/models/cornerMOSlv.lib mos_{row['process']}",
        f".lib {models}/models/cornerMOShv.lib mos_{row['process']}",
        f".lib {models}/models/cornerRES.lib res_{sections['res']}",
        f".lib {models}/models/cornerCAP.lib cap_{sections['cap']}",
        f".lib {models}/models/cornerHBT.lib hbt_{sections['hbt']}",
        f".temp {row['temp']}",
        ".option method=gear reltol=1e-4 rshunt=1e12",
        f".param vdd={row['vdd']}",
        f".param vdd33={row['params']['vdd33']}",
    ]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in CELLS))
    (folder / ".spiceinit").write_text("".join(f"osdi {models}/osdi/{name}.osdi\n"
                                               for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": corner_name, "SIGNOFF_VDD": str(row["vdd"]),
                   "SIGNOFF_VDD33": str(row["params"]["vdd33"]), "SIGNOFF_TEMP": str(row["temp"])})


CELLS = ["tulip_core", "tulip_error_amp", "tulip_bias", "tulip_level_shift", "tulip_shaper", "tulip_buffer"]
