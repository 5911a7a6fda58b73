"""The committed schematics are the device lists typed out, and xschem netlists them back unchanged."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))

import place  # noqa: E402

CELLS = ["tulip_core", "tulip_error_amp", "tulip_bias", "tulip_level_shift", "tulip_shaper", "tulip_buffer",
         "tulip_prescaler"]
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil", "cap_cmim",
          "pnpMPA", "npn13G2"}


def devices(text):
    """(ports, {instance: (nodes and model, params)}) of a one-subcircuit SPICE text."""
    ports, found = None, {}
    for line in text.splitlines():
        line = line.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            ports = words[2:]
        elif not words[0].startswith("."):
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            params.pop("m", None)
            found[words[0]] = (tuple(plain), params)
    return ports, found


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_up_to_date(cell):
    committed = (ROOT / "xschem" / f"{cell}.sch").read_text()
    assert committed == place.schematic(ROOT / "xschem" / "src" / f"{cell}.cir"), \
        f"xschem/{cell}.sch differs from what place.py types out; run make schematics"


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_the_device_list(cell):
    netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert netlist.exists(), "run make netlists first"
    ports, built = devices(netlist.read_text())
    source_ports, source = devices((ROOT / "xschem" / "src" / f"{cell}.cir").read_text())
    assert ports == source_ports
    assert built.keys() == source.keys()
    for name, (nodes, params) in source.items():
        built_nodes, built_params = built[name]
        assert built_nodes == nodes, name
        if name.startswith("C"):
            continue
        assert nodes[-1] in MODELS, f"{name}: {nodes[-1]} is not a kit device"
        if nodes[-1] == "pnpMPA":
            for key in ("a", "p"):
                assert place.si(built_params[key]) == pytest.approx(place.si(params[key]), rel=1e-3), name
        else:
            assert built_params == params, name


def test_a_device_without_a_reason_is_refused(tmp_path):
    source = tmp_path / "bad.cir"
    source.write_text(".subckt bad a b\nXM1 a b a a sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends\n")
    with pytest.raises(place.CellError, match="reason"):
        place.schematic(source)


def test_m_other_than_one_is_refused(tmp_path):
    source = tmp_path / "bad.cir"
    source.write_text(".subckt bad a b\nXM1 a b a a sg13_lv_nmos w=1u l=0.13u ng=1 m=2 $ two\n.ends\n")
    with pytest.raises(place.CellError, match="m must be 1"):
        place.schematic(source)


def test_an_unknown_device_is_refused(tmp_path):
    source = tmp_path / "bad.cir"
    source.write_text(".subckt bad a b\nXM1 a b a a nokit_nmos w=1u l=0.13u ng=1 m=1 $ other kit\n.ends\n")
    with pytest.raises(place.CellError, match="not a kit device"):
        place.schematic(source)
