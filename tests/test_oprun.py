import pytest

from pinsize.oprun import CODES, Point, at_least, parse_codes, within, worst_margin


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
    from pathlib import Path

    from pinsize.oprun import OprunError, judge_corner
    from pinsize.sizing import read_sizing

    root = Path(__file__).resolve().parents[1]
    pga, bias = read_sizing(root / "design/pga/sizing.toml"), read_sizing(root / "design/pga_bias/sizing.toml")
    sizings = {"pga_gm": pga, "pga_core": pga, "pga": pga, "pga_bias": bias}
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    with pytest.raises(OprunError, match="printed no i\\(vdd\\)"):
        judge_corner(corner, {7: {}}, sizings)
    with pytest.raises(OprunError, match="did not start"):
        judge_corner(corner, {7: {"i(vdd)": -1e-7}}, sizings)
