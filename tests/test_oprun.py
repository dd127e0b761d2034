from pathlib import Path

import pytest

from pinsize.oprun import (CODES, TAIL, TAIL_DESIGN, TRIMS, OprunError, Point, at_least, corner_deck,
                           judge_corner, parse_codes, transistors, within, worst_margin)
from pinsize.sizing import read_sizing

ROOT = Path(__file__).resolve().parents[1]
PGA, BIAS = read_sizing(ROOT / "design/pga/sizing.toml"), read_sizing(ROOT / "design/pga_bias/sizing.toml")
SIZINGS = {"pga_gm": PGA, "pga_core": PGA, "pga": PGA, "pga_bias": BIAS}
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}


def margin(device, millivolts):
    return Point("tt", 7, f"margin {device}", millivolts, "50 mV", at_least(millivolts / 1e3, 0.050))


@pytest.mark.parametrize("value,status", [(0.0501, "pass"), (0.050, "pass"), (0.0499, "fail")])
def test_saturation_margin(value, status):
    assert at_least(value, 0.050) == status


@pytest.mark.parametrize("error,status", [(0.0099, "pass"), (-0.0099, "pass"), (0.0101, "fail"), (-0.0101, "fail")])
def test_common_mode_at_tt(error, status):
    assert within(0.54 + error, 0.54, 0.010) == status


def test_worst_margin_in_both_orders():
    low, high = margin("BIAS.MP6", -81.3), margin("CORE.M12P", 379.0)
    assert worst_margin([low, high]) is low
    assert worst_margin([high, low]) is low
    assert worst_margin([]) is None


def test_parse_codes():
    log = "code 7\ni(vdd) = -1.0e-04\nv(outp) = 6.0e-01\ncode 6\ni(vdd) = -1.1e-04\n"
    values = parse_codes(log)
    assert values == {7: {"i(vdd)": -1.0e-04, "v(outp)": 0.6}, 6: {"i(vdd)": -1.1e-04}}


def test_values_before_a_code_are_ignored():
    assert parse_codes("i(vdd) = 1\n") == {}


def test_code_table():
    assert set(CODES) == set(range(8))
    assert CODES[7] == ("0000", 1) and CODES[0] == ("0111", 0)


def test_missing_print_fails():
    with pytest.raises(OprunError, match="printed no i\\(vdd\\)"):
        judge_corner(TT, {7: {}}, SIZINGS)
    with pytest.raises(OprunError, match="did not start"):
        judge_corner(TT, {7: {"i(vdd)": -1e-7}}, SIZINGS)


def test_corner_deck_has_eight_code_blocks_that_print_the_supply():
    netlists = [ROOT / f"design/{cell}/{cell}.spice" for cell in ("pga_gm", "pga_core", "pga_bias", "pga")]
    deck = corner_deck(TT, "nokit.lib", netlists, SIZINGS)
    blocks = deck.split("echo code ")[1:]
    assert [int(block.split()[0]) for block in blocks] == [7, 6, 5, 4, 3, 2, 1, 0]
    for block in blocks:
        assert "print i(vdd)" in block.split("\nop\n")[0]
    assert deck.count("\nop\n") == 8


# values of a clean tt point, each pMOS with negative vds, vdsat and drain current
def printed(trim=2e-6):
    found = {"i(vdd)": -100e-6, "v(outp)": 0.6, "v(outn)": 0.6}
    for leaf, device in transistors(SIZINGS):
        name = "@" + leaf.spice_instance("xdut", device.spice_model).lower()
        sign = -1 if device.model.startswith("pfet") else 1
        current = trim if leaf.name in TRIMS else TAIL_DESIGN if leaf.name == TAIL else 10e-6
        found.update({f"{name}[id]": sign * current, f"{name}[vds]": sign * 0.5, f"{name}[vdsat]": sign * 0.1})
    return {code: dict(found) for code in CODES}


def test_negative_pmos_currents_pass():
    points = judge_corner(TT, printed(), SIZINGS)
    assert {point.status for point in points} == {"pass", "info"}
    assert [point.value for point in points if point.item == "tail_ua"] == pytest.approx([5.0] * 8)


@pytest.mark.parametrize("trim,status", [(2e-6, "pass"), (1.01e-6, "pass"), (0.99e-6, "fail"), (0.9e-6, "fail")])
def test_trim_current_limit(trim, status):
    points = judge_corner(TT, printed(trim), SIZINGS)
    trims = [point for point in points if point.item.startswith("i_CORE.M14")]
    assert len(trims) == 16
    assert {point.status for point in trims} == {status}
