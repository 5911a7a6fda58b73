"""Each leaf cell's schematic netlists to exactly the circuit stored in tests/cases."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CELLS = ["tulip_core", "tulip_error_amp", "tulip_bias", "tulip_level_shift", "tulip_shaper", "tulip_buffer",
         "tulip_prescaler", "tulip_charge_pump", "tulip_loop_filter"]
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil", "cap_cmim",
          "pnpMPA", "npn13G2"}


class Unparsed(Exception):
    pass


def parse(text, source):
    """Ports, pin directions and {instance: (nodes, model or value, params)} of one xschem subcircuit."""
    ports, directions, instances = None, None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or (words[0].startswith("*") and words[0] != "*.PININFO"):
            continue
        if words[0] == ".subckt" and ports is None:
            ports = words[2:]
        elif words[0] == "*.PININFO" and directions is None:
            directions = words[1:]
        elif words[0] == ".ends":
            continue
        elif words[0][0].isalpha() and len(words) >= 4:
            if words[0] in instances:
                raise Unparsed(f"{source}:{number}: {words[0]} appears twice")
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instances[words[0]] = (tuple(plain[:-1]), plain[-1], params)
        else:
            raise Unparsed(f"{source}:{number}: cannot read {line!r}")
    if ports is None:
        raise Unparsed(f"{source}: no .subckt line")
    return ports, directions, instances


def differences(stored, built):
    """What differs between two parsed netlists, instance by instance."""
    found = []
    if stored[0] != built[0]:
        found.append(f"ports {stored[0]} became {built[0]}")
    if stored[1] != built[1]:
        found.append(f"pin directions {stored[1]} became {built[1]}")
    for name in sorted(stored[2].keys() - built[2].keys()):
        found.append(f"{name} is missing")
    for name in sorted(built[2].keys() - stored[2].keys()):
        found.append(f"{name} is new")
    # ngspice draws each device's mismatch in instance order, so a reordered netlist gets other samples
    if stored[2].keys() == built[2].keys() and list(stored[2]) != list(built[2]):
        found.append("instances in another order")
    for name in sorted(stored[2].keys() & built[2].keys()):
        (nodes, model, params), (new_nodes, new_model, new_params) = stored[2][name], built[2][name]
        if new_nodes != nodes:
            found.append(f"{name}: nodes {' '.join(nodes)} became {' '.join(new_nodes)}")
        if new_model != model:
            found.append(f"{name}: {model} became {new_model}")
        if new_params != params:
            found.append(f"{name}: {params} became {new_params}")
    return found


def built(cell):
    netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
    schematic = ROOT / "xschem" / f"{cell}.sch"
    assert netlist.exists(), f"{netlist} is missing; run make netlists"
    assert netlist.stat().st_mtime >= schematic.stat().st_mtime, f"{netlist} is older than its schematic"
    return parse(netlist.read_text(), netlist)


@pytest.mark.parametrize("cell", CELLS)
def test_stored_netlist_says_what_made_it(cell):
    first = (CASES / f"{cell}.spice").read_text().splitlines()[0]
    assert first.startswith("* made by xschem"), first


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_netlists_to_the_stored_circuit(cell):
    stored = CASES / f"{cell}.spice"
    assert differences(parse(stored.read_text(), stored), built(cell)) == []


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_is_a_kit_device(cell):
    for name, (nodes, model, _) in built(cell)[2].items():
        # plain C instances are the estimated wire loads
        if name.startswith("C"):
            continue
        assert name.startswith("X") and model in MODELS, f"{name}: {model} is not a kit device"


STORED = """* made by hand
.subckt cell a b
*.PININFO a:B b:B
XM1 a b a a sg13_lv_nmos w=1u l=0.13u ng=1 m=1
C1 a b 3f m=1
.ends
"""


def test_a_swapped_node_and_a_changed_width_are_found():
    stored = parse(STORED, "stored")
    changed = STORED.replace("XM1 a b a a sg13_lv_nmos w=1u", "XM1 b a a a sg13_lv_nmos w=2u")
    assert differences(stored, parse(changed, "changed")) == [
        "XM1: nodes a b a a became b a a a",
        "XM1: {'w': '1u', 'l': '0.13u', 'ng': '1', 'm': '1'} became {'w': '2u', 'l': '0.13u', 'ng': '1', 'm': '1'}"]


def test_a_missing_instance_and_a_new_port_are_found():
    stored = parse(STORED, "stored")
    changed = STORED.replace(".subckt cell a b", ".subckt cell a b c").replace("C1 a b 3f m=1\n", "")
    assert differences(stored, parse(changed, "changed")) == ["ports ['a', 'b'] became ['a', 'b', 'c']",
                                                             "C1 is missing"]


def test_a_reordered_netlist_is_found():
    stored = parse(STORED, "stored")
    lines = STORED.splitlines()
    changed = "\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:])
    assert differences(stored, parse(changed, "changed")) == ["instances in another order"]


def test_a_line_that_cannot_be_read_fails():
    with pytest.raises(Unparsed, match="cannot read"):
        parse(STORED.replace("C1 a b 3f m=1", "+ w=1u"), "continued")
