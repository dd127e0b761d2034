from pathlib import Path

import pytest

from pinsize.sizing import SizingError, read_sizing, to_nm

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "pga" / "sizing.toml"

GOOD = """
[origin]
made_by = "test"

[cell.M1]
model = "nfet_01v8_lvt"
w = {w}
l = {l}
nf = {nf}
"""


def write(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def sized(tmp_path, w="2.0", l="0.5", nf="2"):
    return read_sizing(write(tmp_path, GOOD.format(w=w, l=l, nf=nf)))


def test_committed_sizing_reads():
    sizing = read_sizing(SIZING)
    assert sizing.device("pga_gm", "M1").model == "nfet_01v8_lvt"
    assert sizing.count("pga_gm", "rs_units", "inner") == 10
    assert len(sizing.fingerprint) == 16


def test_missing_file(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        read_sizing(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    with pytest.raises(SizingError, match="garbled"):
        read_sizing(write(tmp_path, "[origin\nmade_by = \n"))


def test_binary_file(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(SizingError, match="garbled"):
        read_sizing(path)


def test_no_origin(tmp_path):
    with pytest.raises(SizingError, match="origin"):
        read_sizing(write(tmp_path, GOOD.format(w=2, l=0.5, nf=1).replace("[origin]\nmade_by = \"test\"", "")))


def test_unknown_device(tmp_path):
    text = GOOD.format(w=2, l=0.5, nf=1).replace("nfet_01v8_lvt", "nfet_nokit")
    with pytest.raises(SizingError, match="unknown device 'nfet_nokit'"):
        read_sizing(write(tmp_path, text))


def test_unknown_key(tmp_path):
    text = GOOD.format(w=2, l=0.5, nf=1) + "mult = 2\n"
    with pytest.raises(SizingError, match="unknown keys"):
        read_sizing(write(tmp_path, text))


@pytest.mark.parametrize("l", ["0.5", "0.505", "0.15", "1.0"])
def test_on_grid_passes(tmp_path, l):
    assert sized(tmp_path, l=l).device("cell", "M1").l == float(l)


@pytest.mark.parametrize("l", ["0.501", "0.504", "0.506", "0.1501"])
def test_off_grid_fails(tmp_path, l):
    with pytest.raises(SizingError, match="off the 5 nm grid"):
        sized(tmp_path, l=l)


def test_finger_on_grid(tmp_path):
    # 2.01 um in 2 fingers leaves 1.005 um a finger, on the grid
    assert sized(tmp_path, w="2.01", nf="2").device("cell", "M1").finger_w == pytest.approx(1.005)


def test_finger_off_grid(tmp_path):
    # 2.01 um in 3 fingers is 0.67 um a finger: on the grid; 2.005 in 2 is 1.0025: off
    assert sized(tmp_path, w="2.01", nf="3").device("cell", "M1").nf == 3
    with pytest.raises(SizingError, match="finger width"):
        sized(tmp_path, w="2.005", nf="2")


@pytest.mark.parametrize("nf", ["0", "-1", "1.5", "true"])
def test_bad_finger_count(tmp_path, nf):
    with pytest.raises(SizingError, match="nf"):
        sized(tmp_path, nf=nf)


def test_one_finger_passes(tmp_path):
    assert sized(tmp_path, nf="1").device("cell", "M1").nf == 1


@pytest.mark.parametrize("w", ["0", "-0.5", '"wide"'])
def test_bad_size(tmp_path, w):
    with pytest.raises(SizingError):
        sized(tmp_path, w=w)


def test_smallest_grid_step():
    assert to_nm(0.005, "w") == 5
    with pytest.raises(SizingError):
        to_nm(0.004, "w")


def test_bad_count(tmp_path):
    text = GOOD.format(w=2, l=0.5, nf=1) + "\n[cell.rs_units]\nouter = 0\n"
    with pytest.raises(SizingError, match="whole number"):
        read_sizing(write(tmp_path, text))
