import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from pinsize.cells import CELLS
from pinsize.netlist import compare_devices
from pinsize.schematic import PLACEHOLDER, fill_schematic, instance_properties
from pinsize.sizing import MOS_MODELS, SizingError, read_sizing
from pinsize.views import write_views

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "pga" / "sizing.toml"
XSCHEM = ROOT / "xschem"
TEMPLATE = XSCHEM / "pga_gm.sch"
MISWIRED = ROOT / "tests" / "cases" / "pga_gm_miswired.toml"
COMPLAINT = re.compile(r"error|warning|not found|missing", re.I)


@pytest.fixture(scope="module")
def sizing():
    return read_sizing(SIZING)


def views(folder, sizing, template_dir=XSCHEM):
    netlist, schematic, _ = write_views("pga_gm", sizing, folder / "design", folder / "build", template_dir)
    return netlist.read_text(), schematic


def xschem_netlist(schematic, folder):
    assert shutil.which("xschem"), "xschem is not installed"
    assert schematic.is_file(), f"no schematic {schematic}"
    home, out = folder / "home", folder / "xschem"
    (home / ".xschem").mkdir(parents=True)
    out.mkdir()

    # --pipe keeps stdout and stderr open, so the warnings can be read. top_is_subckt wraps the cell
    # in .subckt, and an empty bespice port keeps the kit's rc from opening a TCP listener.
    result = subprocess.run(
        ["xschem", "--pipe", "-n", "-s", "-q", "-x", "--rcfile", XSCHEM / "xschemrc",
         "--tcl", "set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}",
         "-o", out, "-N", "pga_gm.spice", schematic],
        cwd=ROOT, env=dict(os.environ, HOME=str(home), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")),
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not [line for line in log.splitlines() if COMPLAINT.search(line)], log
    text = (out / "pga_gm.spice").read_text()
    assert "IS MISSING" not in text, text
    return text


def test_filled_schematic_matches_netlist(tmp_path, sizing):
    netlist, schematic = views(tmp_path, sizing)
    assert compare_devices(netlist, xschem_netlist(schematic, tmp_path)) == []


def test_filled_schematic_names_its_sizing(tmp_path, sizing):
    _, schematic = views(tmp_path, sizing)
    text = schematic.read_text()
    assert f"sizing fingerprint {sizing.fingerprint}" in text
    assert not PLACEHOLDER.search(text)


def test_template_sizes_are_symbolic(sizing):
    text = TEMPLATE.read_text()
    drawn = {}
    for properties in instance_properties(text, TEMPLATE):
        keys = dict(re.findall(r"(?:^|\s)(\w+)=(\S+)", properties))
        if "W" in keys:
            drawn[keys["name"]] = keys
    for instance in CELLS["pga_gm"](sizing).instances:
        keys = drawn.pop(instance.name)
        assert keys["L"] == f"{instance.size}_L"
        if sizing.device("pga_gm", instance.size).model in MOS_MODELS:
            # single fingers, counted by the kit symbol's mult
            assert (keys["W"], keys["nf"], keys["mult"]) == (f"{instance.size}_WF", "1", f"{instance.size}_NF")
        else:
            assert (keys["W"], keys.get("mult")) == (f"{instance.size}_W", "1")
        assert "m" not in keys
    assert drawn == {}


def test_symbol_pins_in_port_order(sizing):
    pins = re.findall(r"^B 5 .*\{name=(\w+)", (XSCHEM / "pga_gm.sym").read_text(), re.M)
    assert tuple(pins) == CELLS["pga_gm"](sizing).ports


def test_miswired_schematic_is_caught(tmp_path, sizing):
    case = tomllib.loads(MISWIRED.read_text())
    template = TEMPLATE.read_text()
    assert template.count(case["find"]) == 1
    (tmp_path / "templates").mkdir()
    (tmp_path / "templates" / "pga_gm.sch").write_text(template.replace(case["find"], case["replace"]))

    netlist, schematic = views(tmp_path, sizing, tmp_path / "templates")
    differences = compare_devices(netlist, xschem_netlist(schematic, tmp_path))
    assert differences and all(line.startswith(case["device"]) for line in differences), differences


def test_unknown_placeholder_is_refused(sizing):
    template = TEMPLATE.read_text().replace("W=M8_WF", "W=M9_WF")
    with pytest.raises(SizingError, match="M9_WF has no entry pga_gm.M9"):
        fill_schematic(template, sizing, "pga_gm")


def test_leftover_size_is_refused(sizing):
    template = TEMPLATE.read_text().replace("L=M6_L", "L=M6_length")
    with pytest.raises(SizingError, match="L=M6_length is left over"):
        fill_schematic(template, sizing, "pga_gm")


def test_missing_schematic_fails(tmp_path, sizing):
    with pytest.raises(SizingError, match="cannot read schematic template"):
        views(tmp_path, sizing, tmp_path / "nowhere")
    assert not (tmp_path / "design").exists()
    with pytest.raises(AssertionError, match="no schematic"):
        xschem_netlist(tmp_path / "pga_gm.sch", tmp_path)


def test_count_placeholders_are_filled():
    sizing = read_sizing(ROOT / "design" / "pga" / "sizing.toml")
    fixed = sizing.count("pga_core", "load_units", "fixed")
    text = "C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RFP[1:LOAD_UNITS__FIXED] lab=fp[1:LOAD_UNITS__FIXED__LESS1]}\n"
    filled = fill_schematic(text, sizing, "pga_core")
    assert f"RFP[1:{fixed}]" in filled and f"fp[1:{fixed - 1}]" in filled


def test_count_placeholder_without_its_table_fails():
    sizing = read_sizing(ROOT / "design" / "pga" / "sizing.toml")
    with pytest.raises(SizingError, match="NO_UNITS__COUNT"):
        fill_schematic("C {x.sym} 0 0 0 0 {name=R[1:NO_UNITS__COUNT]}\n", sizing, "pga_core")
