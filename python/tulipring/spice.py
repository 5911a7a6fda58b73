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


class OperatingPointError(SimulationError):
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


def run(corner, name, body, title=None, transient_op=False, seeds=()):
    """Run one deck in the bench's folder and return its log.

    A run whose operating point fell back to a transient one fails, unless the caller checks the result
    itself (transient_op=True). With seeds (circuit bodies without a control section, nearest to the
    solution last), a failed operating point is tried again from the node voltages of each seed's own
    operating point in turn, so that the circuit itself is never changed for the solver's sake.
    """
    try:
        return _run(corner, name, body, title, transient_op)
    except OperatingPointError:
        if not seeds:
            raise
    voltages = {}
    for index, seed in enumerate(seeds):
        voltages = operating_point(corner, f"{name}_seed{index}", nodeset(voltages) + seed)
    print(f"{name}: operating point taken from {len(seeds)} converged neighbour(s)")
    return _run(corner, name, nodeset(voltages) + body, title, transient_op)


def operating_point(corner, name, body):
    """Node voltages of the operating point of a circuit body, by name."""
    control = f"""
.control
set num_threads=1
op
print all > {name}.op
.endc
"""
    _run(corner, name, body + control, f"{name} operating point", False)
    voltages = {}
    for line in (corner.folder / f"{name}.op").read_text().splitlines():
        match = FIGURE.match(line)
        # device-internal nodes and branch currents carry a '#'
        if match and "#" not in match.group(1):
            voltages[match.group(1)] = float(match.group(2))
    if not voltages:
        raise SimulationError(f"{name}: no node voltage printed")
    return voltages


def nodeset(voltages):
    """.nodeset lines for node voltages from an operating point."""
    items = [f"v({node})={value:.6g}" for node, value in voltages.items()]
    return "".join(".nodeset " + " ".join(items[index:index + 8]) + "\n" for index in range(0, len(items), 8))


def _run(corner, name, body, title, transient_op):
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
        while process.poll() is None:
            time.sleep(0.2)
            if not transient_op and "Transient op started" in log.read_text(errors="replace"):
                process.kill()
                process.wait()
    output = log.read_text(errors="replace")
    if not transient_op and "Transient op started" in output:
        raise OperatingPointError(f"{deck.name}: the operating point failed (see {log})")
    # d_cosim only warns when its program does not load, and then runs with no logic at all
    errors = [line for line in output.splitlines()
              if line.startswith("Error") or "simulation(s) aborted" in line or "Timestep too small" in line
              or "Unable to open input file" in line or "mismatched XSPICE/co-simulator" in line]
    if process.returncode != 0 or errors:
        raise SimulationError(f"{deck.name}: {errors[0] if errors else 'ngspice exit ' + str(process.returncode)}"
                              f" (see {log})")
    return output


def pins(netlist_text):
    """Pin names of every subcircuit in a netlist, by subcircuit name."""
    found, line = {}, ""
    for raw in netlist_text.splitlines() + [""]:
        if raw.startswith("+"):
            line += " " + raw[1:]
            continue
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            found[fields[1].lower()] = [field for field in fields[2:] if "=" not in field]
        line = raw
    return found


def flat_top(corner, ground="0", split=None):
    """The blocks of the top level as lines of the testbench, read from the top level itself.

    The top level's ports keep their names, except vss, which becomes `ground`. split maps (instance, pin)
    to a new net, so that a loop can be broken at one block's pin.
    """
    split = {(instance.lower(), pin.lower()): net for (instance, pin), net in (split or {}).items()}
    known = pins(corner.cells + "\n" + TOP.read_text())
    lines, inside, used = [], False, set()
    for raw in TOP.read_text().splitlines():
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1].lower() == "tulip_vco":
            inside = True
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        instance = fields[0].lower()
        nets = [field for field in fields[1:] if "=" not in field]
        model = nets.pop().lower()
        params = [field for field in fields[1:] if "=" in field]
        names = known.get(model)
        if names is not None and len(names) != len(nets):
            raise SimulationError(f"{instance}: {len(nets)} nets for the {len(names)} pins of {model}")
        for index, net in enumerate(nets):
            key = (instance, names[index].lower()) if names else None
            if key in split:
                nets[index] = split[key]
                used.add(key)
            elif net.lower() == "vss":
                nets[index] = ground
        lines.append(" ".join([fields[0]] + nets + [model] + params))
    missing = set(split) - used
    if missing:
        raise SimulationError(f"no pin {', '.join(f'{i}.{p}' for i, p in sorted(missing))} in the top level")
    return "\n".join(lines) + "\n"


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
    # the drawn core as extracted with its fingers merged, like every bench of the sign-off
    sources = [ROOT / "build" / "extracted" / f"{cell}_merged.spice" if cell in DRAWN
               else ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not built: run make merged netlists")
    netlist.write_text("".join(path.read_text() for path in sources))
    (folder / ".spiceinit").write_text("".join(f"osdi {models}/osdi/{name}.osdi\n"
                                               for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": corner_name, "SIGNOFF_VDD": str(row["vdd"]),
                   "SIGNOFF_VDD33": str(row["params"]["vdd33"]), "SIGNOFF_TEMP": str(row["temp"])})


CELLS = ["tulip_core", "tulip_error_amp", "tulip_bias", "tulip_level_shift", "tulip_shaper", "tulip_buffer"]
DRAWN = ["tulip_core"]
