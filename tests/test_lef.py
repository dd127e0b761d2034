import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "lef" / "pga.lef"
SYMBOL = ROOT / "xschem" / "pga.sym"
DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}


class LefError(ValueError):
    pass


def lef_pins(text):
    """{pin: (DIRECTION, USE)} of the one macro of a LEF file."""
    pins = {}
    for match in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", text, re.M | re.S):
        name, body = match.groups()
        direction = re.search(r"DIRECTION (\w+) ;", body)
        use = re.search(r"USE (\w+) ;", body)
        if not direction or not use:
            raise LefError(f"pin {name} has no DIRECTION or no USE")
        pins[name] = (direction.group(1), use.group(1))
    if not pins:
        raise LefError("no PIN in the LEF")
    return pins


def symbol_pins(text):
    """{pin: DIRECTION} from the B boxes of an xschem symbol."""
    found = dict(re.findall(r"^B 5 .*\{name=(\S+) dir=(\w+)", text, re.M))
    return {name: DIRECTIONS[direction] for name, direction in found.items()}


def test_lef_pins_match_the_symbol():
    pins = lef_pins(LEF.read_text())
    assert {name: direction for name, (direction, _) in pins.items()} == symbol_pins(SYMBOL.read_text())
    assert pins["vdd"][1] == "POWER" and pins["vss"][1] == "GROUND"
    assert {use for name, (_, use) in pins.items() if name not in ("vdd", "vss")} == {"SIGNAL"}


def test_lef_names_its_generator():
    assert LEF.read_text().splitlines()[0].startswith("# pga abstract, written by layout/lef.tcl")


def test_pin_without_direction_fails():
    text = LEF.read_text().replace("DIRECTION OUTPUT ;", "", 1)
    with pytest.raises(LefError, match="no DIRECTION"):
        lef_pins(text)


def test_lef_without_pins_fails():
    with pytest.raises(LefError, match="no PIN"):
        lef_pins("VERSION 5.7 ;\nMACRO pga\nEND pga\n")


def test_a_pin_missing_from_the_lef_is_seen():
    text = re.sub(r"^\s*PIN vcm_ref\n.*?^\s*END vcm_ref\n", "", LEF.read_text(), flags=re.M | re.S)
    assert "vcm_ref" not in lef_pins(text)
    assert set(lef_pins(text)) != set(symbol_pins(SYMBOL.read_text()))
