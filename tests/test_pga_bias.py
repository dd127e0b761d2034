import re
import shutil
from pathlib import Path

import pytest

from pinsize.cells import CELLS
from pinsize.netlist import compare_devices, subckt
from pinsize.schematic import fill_template
from pinsize.sizing import read_sizing
from pinsize.spice import kit_lib, run_deck
from test_schematic import xschem_netlist

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "pga_bias" / "sizing.toml"
XSCHEM = ROOT / "xschem"
STARTUP = ROOT / "benches" / "bias_study" / "startup.sp"
OPERATING_POINT = ROOT / "benches" / "bias_study" / "op.sp"


@pytest.fixture(scope="module")
def sizing():
    return read_sizing(SIZING)


def test_filled_schematic_matches_netlist(tmp_path, sizing):
    schematic = tmp_path / "pga_bias.sch"
    schematic.write_text(fill_template(XSCHEM / "pga_bias.sch", sizing, "pga_bias"))
    netlist = subckt(CELLS["pga_bias"](sizing), sizing)
    assert compare_devices(netlist, xschem_netlist(schematic, tmp_path)) == []


def test_symbol_pins_in_port_order(sizing):
    pins = re.findall(r"^B 5 .*\{name=(\w+)", (XSCHEM / "pga_bias.sym").read_text(), re.M)
    assert tuple(pins) == CELLS["pga_bias"](sizing).ports


def test_reference_starts_at_ss_cold_low_supply(tmp_path, sizing):
    assert shutil.which("ngspice"), "ngspice is not installed"
    netlist = tmp_path / "pga_bias.spice"
    netlist.write_text(subckt(CELLS["pga_bias"](sizing), sizing))

    # ss, 0 C, 1.08 V, supply ramp of 1 us from 0 V with every node at 0
    fields = {"@LIB@": str(kit_lib()), "@CORNER@": "ss", "@TEMP@": "0", "@VDD@": "1.08", "@NETLIST@": str(netlist),
              "@RAMP@": "1e-06", "@STOP@": "2.1e-05", "@STEP@": "1e-09", "@MAXSTEP@": "5e-09", "@HALF@": "4e-06"}
    deck = STARTUP.read_text()
    for key, value in fields.items():
        deck = deck.replace(key, value)
    assert "@" not in deck.split(".control")[0]
    values = run_deck(deck, tmp_path, "startup", count=6)

    assert 7e-6 < values["ibias_end"] < 10e-6
    assert values["t_half"] < 10e-6
    assert values["istart_end"] < 1e-9


@pytest.mark.parametrize("corner, temp, vdd", [("fs", 85, 1.08), ("sf", 0, 1.08)])
def test_cmfb_amplifier_saturated(tmp_path, sizing, corner, temp, vdd):
    assert shutil.which("ngspice"), "ngspice is not installed"
    netlist = tmp_path / "pga_bias.spice"
    netlist.write_text(subckt(CELLS["pga_bias"](sizing), sizing))

    # fs, 85 C is where the pair lost its drain headroom, sf, 0 C where the tail did
    devices = {"MP3": "pfet_01v8_lvt", "MP4": "pfet_01v8_lvt", "MP6": "pfet_01v8_lvt", "MP7": "pfet_01v8_lvt",
               "MN5": "nfet_01v8", "MN6": "nfet_01v8", "MN7": "nfet_01v8"}
    prints = [f"print @m.xb.x{name.lower()}.msky130_fd_pr__{model}[{key}]"
              for name, model in devices.items() for key in ("vds", "vdsat")]
    fields = {"@LIB@": str(kit_lib()), "@CORNER@": corner, "@TEMP@": str(temp), "@VDD@": str(vdd),
              "@NETLIST@": str(netlist), "@PRINTS@": "\n".join(prints)}
    deck = OPERATING_POINT.read_text()
    for key, value in fields.items():
        deck = deck.replace(key, value)
    values = run_deck(deck, tmp_path, "op", count=len(prints))

    for name, model in devices.items():
        probe = f"@m.xb.x{name.lower()}.msky130_fd_pr__{model}"
        margin = abs(values[f"{probe}[vds]"]) - abs(values[f"{probe}[vdsat]"])
        assert margin >= 0.05, f"{name}: vds - vdsat = {margin * 1e3:.1f} mV at {corner}, {temp} C, {vdd} V"
