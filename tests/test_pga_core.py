import re
from pathlib import Path

import pytest

from pinsize.cells_core import pga, pga_core
from pinsize.netlist import compare_devices, subckt
from pinsize.schematic import PLACEHOLDER, fill_template, instance_properties
from pinsize.sizing import MOS_MODELS, read_sizing
from test_schematic import xschem_netlist

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "pga" / "sizing.toml"
XSCHEM = ROOT / "xschem"
TOPOLOGIES = {"pga_core": pga_core, "pga": pga}


@pytest.fixture(scope="module")
def sizing():
    return read_sizing(SIZING)


def block(text, name):
    """The .subckt NAME ... .ends block of a hierarchical netlist."""
    found = re.findall(rf"^\.subckt {name}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    assert len(found) == 1, f"{len(found)} subcircuits {name} in\n{text}"
    return found[0]


def filled_netlist(name, sizing, folder):
    schematic = folder / f"{name}.sch"
    schematic.write_text(fill_template(XSCHEM / f"{name}.sch", sizing, name))
    assert not PLACEHOLDER.search(schematic.read_text())
    return block(xschem_netlist(schematic, folder), name)


def test_core_schematic_matches_netlist(tmp_path, sizing):
    expected = subckt(pga_core(sizing), sizing)
    assert compare_devices(expected, filled_netlist("pga_core", sizing, tmp_path)) == []


def test_top_schematic_matches_netlist(tmp_path, sizing):
    expected = subckt(pga(sizing), sizing)
    assert compare_devices(expected, filled_netlist("pga", sizing, tmp_path)) == []


def test_opened_load_unit_is_caught(tmp_path, sizing):
    # Drawing the b0 pair one unit short must show up as device differences.
    units = sizing.count("pga_core", "load_units", "pair0")
    template = (XSCHEM / "pga_core.sch").read_text()
    drawn = "name=RS0P[1:LOAD_UNITS__PAIR0]"
    assert template.count(drawn) == 1
    (tmp_path / "templates").mkdir()
    short = template.replace(drawn, f"name=RS0P[1:{units - 1}]")
    for old, new in (("lab=outp,s0p[1:LOAD_UNITS__PAIR0__LESS1]", f"lab=outp,s0p[1:{units - 2}]"),
                     ("lab=s0p[1:LOAD_UNITS__PAIR0__LESS1],ap0", f"lab=s0p[1:{units - 2}],ap0")):
        assert old in short
        short = short.replace(old, new)
    (tmp_path / "templates" / "pga_core.sch").write_text(short)

    schematic = tmp_path / "pga_core.sch"
    schematic.write_text(fill_template(tmp_path / "templates" / "pga_core.sch", sizing, "pga_core"))
    differences = compare_devices(subckt(pga_core(sizing), sizing),
                                  block(xschem_netlist(schematic, tmp_path), "pga_core"))
    assert differences and all(line.startswith("XRS0P") for line in differences), differences


def test_core_template_sizes_are_symbolic(sizing):
    template = XSCHEM / "pga_core.sch"
    drawn = {}
    for properties in instance_properties(template.read_text(), template):
        keys = dict(re.findall(r"(?:^|\s)(\w+)=(\S+)", properties))
        if "L" in keys:
            drawn[keys["name"].split("[")[0]] = keys

    # a vector instance NAME[1:n] stands for the units NAME[1] .. NAME[n]
    entries = {}
    for instance in pga_core(sizing).instances:
        if not instance.cell:
            entries.setdefault(instance.name.split("[")[0], set()).add(instance.size)
    assert set(drawn) == set(entries)
    for name, keys in drawn.items():
        (entry,) = entries[name]
        assert keys["L"] == f"{entry}_L"
        if sizing.device("pga_core", entry).model in MOS_MODELS:
            assert (keys["W"], keys["nf"], keys["mult"]) == (f"{entry}_WF", "1", f"{entry}_NF")
        elif "MF" in keys:
            assert (keys["W"], keys["MF"]) == (f"{entry}_W", "1")
        else:
            assert (keys["W"], keys["mult"]) == (f"{entry}_W", "1")
        assert "m" not in keys


@pytest.mark.parametrize("name", sorted(TOPOLOGIES))
def test_symbol_pins_in_port_order(name, sizing):
    pins = re.findall(r"^B 5 .*\{name=(\w+)", (XSCHEM / f"{name}.sym").read_text(), re.M)
    assert tuple(pins) == TOPOLOGIES[name](sizing).ports


@pytest.mark.parametrize("name", sorted(TOPOLOGIES))
def test_schematic_pins_in_port_order(name, sizing):
    text = (XSCHEM / f"{name}.sch").read_text()
    pins = re.findall(r"^C \{devices/i?o?pin\.sym\} .*\{name=\w+ lab=(\w+) sim_pinnumber=(\d+)\}", text, re.M)
    ordered = tuple(net for net, _ in sorted(pins, key=lambda pin: int(pin[1])))
    assert ordered == TOPOLOGIES[name](sizing).ports
