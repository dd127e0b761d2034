import re
from pathlib import Path

import pytest

from pinsize.cells import pga_gm
from pinsize.cli import main
from pinsize.netlist import parse_devices, subckt
from pinsize.sizing import read_sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "pga" / "sizing.toml"


@pytest.fixture(scope="module")
def sizing():
    return read_sizing(SIZING)


def test_pga_gm_devices(sizing):
    devices = parse_devices(subckt(pga_gm(sizing), sizing))
    units = 2 * sizing.count("pga_gm", "rs_units", "outer") + sizing.count("pga_gm", "rs_units", "inner")
    assert len(devices) == 8 + 1 + units
    m1 = sizing.device("pga_gm", "M1")
    assert devices["XM1P"] == ("sky130_fd_pr__nfet_01v8_lvt", ("xp", "gp", "sp", "vss"), 5.0, m1.l, 1, m1.nf)
    assert devices["XM8N"][1] == ("outn", "xn", "vss", "vss")
    assert devices["XMSW"][1] == ("ta", "rs", "tb", "vss")


def test_rs_chain_is_one_series_path(sizing):
    devices = parse_devices(subckt(pga_gm(sizing), sizing))
    ends = {}
    for name, (model, nodes, *_) in devices.items():
        if model.endswith("res_high_po"):
            for node in nodes[:2]:
                ends[node] = ends.get(node, 0) + 1
    assert ends.pop("sp") == 1 and ends.pop("sn") == 1
    assert set(ends.values()) == {2}


def test_only_kit_devices_carry_a_multiplier(sizing):
    text = subckt(pga_gm(sizing), sizing)
    for line in text.splitlines():
        if line.startswith("X"):
            assert " sky130_fd_pr__" in line


def test_fingers_are_single_devices(sizing):
    devices = parse_devices(subckt(pga_gm(sizing), sizing))
    for name in ("XM1P", "XM2N", "XM6P", "XM8N", "XMSW"):
        model, nodes, w, l, nf, m = devices[name]
        size = sizing.device("pga_gm", name[1:].rstrip("PN") if name != "XMSW" else "MSW")
        assert (w * m, nf, m) == (size.w, 1, size.nf)


def test_netlist_names_its_sizing(sizing):
    assert sizing.fingerprint in subckt(pga_gm(sizing), sizing).splitlines()[0]


def test_committed_netlist_is_current(sizing):
    committed = (ROOT / "design" / "pga_gm" / "pga_gm.spice").read_text()
    assert committed == subckt(pga_gm(sizing), sizing)


def test_views_refuses_garbled_sizing(tmp_path, capsys):
    bad = tmp_path / "sizing.toml"
    bad.write_text("[origin]\nmade_by = \"test\"\n[pga_gm.M1]\nmodel = \"nfet_01v8\"\nw = 1.0\nl = 0.151\n")
    assert main(["views", "--sizing", str(bad), "--design", str(tmp_path), "--build", str(tmp_path)]) == 2
    assert "off the 5 nm grid" in capsys.readouterr().err
    assert not (tmp_path / "pga_gm").exists()


def test_duplicate_device_is_refused():
    with pytest.raises(ValueError, match="twice"):
        parse_devices("XM1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\nXM1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\n")
