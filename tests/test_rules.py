import pytest

from pinsize.rules import MINIMA, RuleError, check_transistor, snap_up
from pinsize.sizing import SizingError, read_sizing

CASES = [(model, key, rule.minimum_um) for model, rules in MINIMA.items() for key, rule in rules.items()]


def sizes(key, value):
    return (value, 1.0) if key == "w" else (1.0, value)


@pytest.mark.parametrize("model,key,minimum", CASES)
def test_at_minimum_passes(model, key, minimum):
    check_transistor(model, *sizes(key, minimum))


@pytest.mark.parametrize("model,key,minimum", CASES)
def test_just_below_minimum_fails(model, key, minimum):
    with pytest.raises(RuleError, match=model) as error:
        check_transistor(model, *sizes(key, round(minimum - 0.005, 3)))
    assert "Magic rule" in str(error.value)


def test_lvt_pmos_length():
    check_transistor("pfet_01v8_lvt", 5.0, 0.35)
    with pytest.raises(RuleError, match="poly.1b"):
        check_transistor("pfet_01v8_lvt", 5.0, 0.345)
    check_transistor("pfet_01v8", 5.0, 0.15)


def test_unknown_device():
    with pytest.raises(RuleError, match="nfet_nokit"):
        check_transistor("nfet_nokit", 1.0, 1.0)


@pytest.mark.parametrize("value,snapped", [(0.15, 0.15), (0.151, 0.155), (0.154, 0.155),
                                           (0.155, 0.155), (0.156, 0.16), (0.4199, 0.42), (5.0, 5.0)])
def test_snap_up(value, snapped):
    assert snap_up(value) == pytest.approx(snapped, abs=1e-12)


def test_reader_applies_rules(tmp_path):
    path = tmp_path / "sizing.toml"
    text = '[origin]\nmade_by = "test"\n[cell.M2]\nmodel = "pfet_01v8_lvt"\nw = 10.0\nl = {l}\nnf = 2\n'
    path.write_text(text.format(l=0.35))
    assert read_sizing(path).device("cell", "M2").l == 0.35
    path.write_text(text.format(l=0.3))
    with pytest.raises(SizingError, match="poly.1b"):
        read_sizing(path)


def test_reader_checks_finger_width(tmp_path):
    # 0.84 um in 2 fingers is 0.42 a finger; 0.83 in 2 is off the grid; 0.8 in 2 is below
    path = tmp_path / "sizing.toml"
    text = '[origin]\nmade_by = "test"\n[cell.M1]\nmodel = "nfet_01v8"\nw = {w}\nl = 0.15\nnf = 2\n'
    path.write_text(text.format(w=0.84))
    read_sizing(path)
    path.write_text(text.format(w=0.8))
    with pytest.raises(SizingError, match="finger width 0.4 um is below 0.42"):
        read_sizing(path)
