import dataclasses
import math
import tomllib
from pathlib import Path

import pytest

from pinsize.cells import CELLS
from pinsize.datasheet import read_datasheet
from pinsize.first_pass_bias import (FirstPassError, K, centred_count, check_margins, check_strings, check_tap,
                                     pga_figures, sheet_corners, size_pga_bias, whole, worst_corner)
from pinsize.lookup import Lookup
from pinsize.netlist import subckt
from pinsize.sizing import read_sizing, sizing_text

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "cace" / "pga_bias.yaml"
STAND_IN = ROOT / "tests" / "cases" / "pga_stand_in.toml"
HAND = ROOT / "design" / "pga_bias" / "sizing.toml"
TABLES = ROOT / "build" / "tables"

# doc/pga_bias.rst, tt operating point of the hand design
HAND_DROP_V = 89.9e-3
HAND_BRANCH_A = 5.21e-6


@pytest.fixture(scope="module")
def sheet():
    return read_datasheet(DATASHEET)


@pytest.fixture(scope="module")
def first_pass(sheet, tmp_path_factory):
    folder = tmp_path_factory.mktemp("first_pass_bias")
    entries, origin = size_pga_bias(sheet, read_sizing(STAND_IN), Lookup(TABLES), folder / "runs")
    path = folder / "sizing.toml"
    path.write_text(sizing_text(["pga_bias first pass, test run"], {"made_by": "test", **origin}, entries))
    return entries, origin, read_sizing(path)


def stand_in(tmp_path, drop=None, replace=None):
    text = STAND_IN.read_text()
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n"
    if replace:
        text = text.replace(*replace)
    path = tmp_path / "pga.toml"
    path.write_text(text)
    return read_sizing(path)


# WORST-CORNER PICK
def test_worst_corner_in_both_orders():
    assert worst_corner({"ss_cold_low": 0.081, "fs_hot_low": 0.064}) == "fs_hot_low"
    assert worst_corner({"fs_hot_low": 0.064, "ss_cold_low": 0.081}) == "fs_hot_low"
    assert worst_corner({"tt": 99.1e3, "tt_cold_low": 99.9e3}, highest=True) == "tt_cold_low"
    assert worst_corner({"tt_cold_low": 99.9e3, "tt": 99.1e3}, highest=True) == "tt_cold_low"


def test_level_shift_centred_in_both_orders():
    # one unit moves the drains 20 mV at a and 30 mV at b; b leaves the pair 60 mV less
    rooms = [("a", 0.10, 0.30, 0.02), ("b", 0.04, 0.30, 0.03)]
    for order in (rooms, rooms[::-1]):
        pair = {name: p for name, p, _, _ in order}
        loads = {name: q for name, _, q, _ in order}
        step = {name: s for name, _, _, s in order}
        assert centred_count(pair, loads, step, 1) == 5


# LIMITS
def test_saturation_margin_limit():
    check_margins({"MP3": 0.0501, "MP5B": 0.2}, "sf_cold_low")
    with pytest.raises(FirstPassError, match=r"sf_cold_low: MP3 49\.9 mV"):
        check_margins({"MP3": 0.0499, "MP5B": 0.2}, "sf_cold_low")


def test_tap_limit():
    check_tap(99.9e3, "tt_cold_low")
    with pytest.raises(FirstPassError, match="100.10 kOhm from its tap at tt_cold_low"):
        check_tap(100.1e3, "tt_cold_low")


def test_strings_budget():
    check_strings(3.99)
    with pytest.raises(FirstPassError, match="4.010 uA"):
        check_strings(4.01)


def test_fingers_that_define_a_line_are_whole():
    assert whole(3.0000001, "MN5") == 3
    with pytest.raises(FirstPassError, match="MN5 is 2.5 fingers"):
        whole(2.5, "MN5")


# INPUTS
def test_pga_origin_key_missing(tmp_path):
    with pytest.raises(FirstPassError, match="no source_v in \\[origin\\]"):
        pga_figures(stand_in(tmp_path, drop="source_v"))


def test_pga_origin_key_garbled(tmp_path):
    with pytest.raises(FirstPassError, match="vfb_finger_ua = 'half' is not a positive number"):
        pga_figures(stand_in(tmp_path, replace=("vfb_finger_ua = 0.5", 'vfb_finger_ua = "half"')))


def test_pga_without_m1(tmp_path):
    with pytest.raises(FirstPassError, match="no size for pga_gm.M1"):
        pga_figures(stand_in(tmp_path, replace=("[pga_gm.M1]", "[pga_gm.M2]")))


def test_datasheet_without_vdd(sheet):
    conditions = {name: spec for name, spec in sheet.conditions.items() if name != "vdd"}
    with pytest.raises(FirstPassError, match="no vdd condition"):
        sheet_corners(dataclasses.replace(sheet, conditions=conditions))


def test_datasheet_without_a_checked_corner(sheet):
    corners = tuple(c for c in sheet.corners if c.name != "fs_hot_low")
    with pytest.raises(FirstPassError, match="no corner fs at 85 C and 1.08 V"):
        sheet_corners(dataclasses.replace(sheet, corners=corners))


# ONE RUN ON THE DATASHEET
def test_written_sizing_reads_back(first_pass):
    entries, _, sizing = first_pass
    hand = tomllib.loads(HAND.read_text())["pga_bias"]
    assert [entry.name for entry in entries] == list(hand)
    assert all(entry.note for entry in entries)
    assert "pga_bias" in subckt(CELLS["pga_bias"](sizing), sizing)


def test_reference_resistor_against_hand_figures(first_pass):
    _, origin, sizing = first_pass
    resistance = sizing.count("pga_bias", "ref_units", "count") * origin["ref_unit_ohm"]
    branch = origin["branch_ua"] * 1e-6

    # In weak inversion I R = U_T ln K, with the slope factor cancelled by the source of MN2 (doc/pga_bias.rst)
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert resistance * branch >= thermal * math.log(K)
    assert resistance == pytest.approx(HAND_DROP_V / HAND_BRANCH_A, rel=0.2)


def test_limits_hold_in_the_run(first_pass):
    _, origin, _ = first_pass
    assert origin["vcm_ref_source_kohm"] <= 100.0
    assert origin["worst_margin_mv"] >= 50.0
    assert origin["strings_ua"] <= 4.0
