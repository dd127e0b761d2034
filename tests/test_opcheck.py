import csv
import subprocess
import sys
from pathlib import Path

import pytest

from pinsize.lookup import Lookup, TableError
from pinsize.opcheck import LIMIT_PCT, OpcheckError, Row, error_pct, judge, read_corners, worst
from pinsize.sizing import read_sizing
from pinsize.tables import build_tables
from pinsize.views import write_views

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "pga" / "sizing.toml"
BIAS_SIZING = ROOT / "design" / "pga_bias" / "sizing.toml"
CORNER = ROOT / "tests" / "cases" / "corner_tt.toml"
BUILT = ROOT / "build" / "tables"
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")


def row(device, error):
    return Row("tt", device, "nfet_01v8", "gm", None, None, error, LIMIT_PCT, "pass")


@pytest.mark.parametrize("quantity", ["gm", "gds"])
@pytest.mark.parametrize("ratio,status", [(1.049, "pass"), (0.951, "pass"), (1.051, "fail"), (0.949, "fail")])
def test_five_percent(quantity, ratio, status):
    direct = 2.5e-4 if quantity == "gm" else 3.1e-7
    assert judge(error_pct(ratio * direct, direct), LIMIT_PCT) == status


def test_error_is_against_the_direct_op():
    # a lookup twice the .op is 100 % off, half of it 50 %
    assert error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert error_pct(0.5, 1.0) == pytest.approx(50.0)
    assert error_pct(1.0, 0.0) == float("inf")


def test_worst_in_both_orders():
    small, large = row("M1P", 1.2), row("M6N", 4.7)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_unchecked_counts_as_worst():
    unchecked = row("M2P", None)
    assert worst([row("M1P", 4.9), unchecked]) is unchecked
    assert worst([unchecked, row("M1P", 4.9)]) is unchecked


def test_worst_of_nothing():
    assert worst([]) is None


def test_corners_missing(tmp_path):
    with pytest.raises(OpcheckError, match="cannot read corners"):
        read_corners(tmp_path / "absent.toml")


def test_corners_garbled(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(OpcheckError, match="cannot read corners"):
        read_corners(path)


def test_corner_without_supply(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(OpcheckError, match="needs name, process, vdd and temp"):
        read_corners(path)


def test_signoff_corners():
    corners = read_corners(ROOT / "signoff" / "pga.limits.toml")
    assert len(corners) == 21
    assert {c["process"] for c in corners} == {"tt", "ss", "ff", "sf", "fs"}


# WHOLE RUNS AT ONE CORNER
@pytest.fixture(scope="module")
def tables_dir(tmp_path_factory):
    """build/tables when its tt, 27 C tables are current, else a reduced build of them."""
    try:
        for device in DEVICES:
            Lookup(BUILT).table(device, "tt", 27)
        return BUILT
    except TableError:
        folder = tmp_path_factory.mktemp("tables")
        build_tables(folder, devices=DEVICES, corners=["tt"], temps=[27], workers=3)
        return folder


def write_design(folder):
    design = folder / "design"
    write_views("pga_gm", read_sizing(SIZING), design, folder / "build", ROOT / "xschem")
    write_views("pga_core", read_sizing(SIZING), design, folder / "build", ROOT / "xschem")
    write_views("pga", read_sizing(SIZING), design, folder / "build", ROOT / "xschem")
    write_views("pga_bias", read_sizing(BIAS_SIZING), design, folder / "build", ROOT / "xschem")
    return design


def run_opcheck(tmp_path, tables, design=None, extra=()):
    design = design or write_design(tmp_path)
    out = tmp_path / "opcheck.csv"
    command = [sys.executable, "-m", "pinsize.cli", "opcheck", "--sizing", str(SIZING),
               "--bias-sizing", str(BIAS_SIZING), "--design", str(design), "--corners", str(CORNER),
               "--tables", str(tables), "--runs", str(tmp_path / "runs"), "--out", str(out), "--workers", "1", *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True), out


def test_opcheck_passes_at_tt(tmp_path, tables_dir):
    result, out = run_opcheck(tmp_path, tables_dir)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "opcheck: PASS" in result.stdout
    lines = out.read_text().splitlines()
    assert read_sizing(SIZING).fingerprint in lines[0] and read_sizing(BIAS_SIZING).fingerprint in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    devices = {row["device"] for row in rows}
    assert {"CORE.GM.M1P", "CORE.GM.M8N", "CORE.M12P", "CORE.M14N", "BIAS.MN1", "BIAS.MP6"} <= devices
    assert {row["quantity"] for row in rows if row["device"] in ("CORE.GM.MSW", "CORE.SW0")} == {"ron_ohm"}
    assert {row["status"] for row in rows} <= {"pass", "left out", "info"}
    assert all(row["note"] for row in rows if row["status"] == "left out")


def test_opcheck_fails_without_tables(tmp_path):
    result, out = run_opcheck(tmp_path, tmp_path / "no_tables")
    assert result.returncode != 0
    assert "opcheck: FAIL" in result.stdout + result.stderr
    rows = list(csv.DictReader(out.read_text().splitlines()[1:]))
    assert any(row["status"] == "not checked" and "no table" in row["note"] for row in rows)


def test_opcheck_of_a_process_without_a_corner_fails(tmp_path):
    result, out = run_opcheck(tmp_path, tmp_path / "no_tables", extra=("--process", "tt", "--process", "sf"))
    assert result.returncode != 0
    assert "has process sf" in result.stderr and "opcheck: FAIL" in result.stderr
    assert not out.exists()


def test_opcheck_refuses_a_stale_netlist(tmp_path, tables_dir):
    design = write_design(tmp_path)
    netlist = design / "pga_gm" / "pga_gm.spice"
    netlist.write_text(netlist.read_text().replace(read_sizing(SIZING).fingerprint, "0123456789abcdef"))
    result, _ = run_opcheck(tmp_path, tables_dir, design)
    assert result.returncode != 0
    assert "was not written from" in result.stderr


def test_switch_rules():
    from pinsize.hierarchy import leaves
    from pinsize.opcheck import switch_reference

    pga, bias = read_sizing(SIZING), read_sizing(BIAS_SIZING)
    sizings = {"pga_gm": pga, "pga_core": pga, "pga": pga, "pga_bias": bias}
    found = {leaf.name: leaf for leaf in leaves("pga", sizings)}
    units, _, everywhere = switch_reference(found["CORE.GM.MSW"], sizings)
    assert (units, everywhere) == (pga.count("pga_gm", "rs_units", "inner"), True)
    units, _, everywhere = switch_reference(found["CORE.SW0"], sizings)
    assert (units, everywhere) == (2 * pga.count("pga_core", "load_units", "pair0"), False)
    assert switch_reference(found["CORE.MPB0"], sizings) is None
    assert switch_reference(found["BIAS.MS1"], sizings) is None


SS_COLD_LOW = {"name": "ss_cold_low", "process": "ss", "temp": 0, "vdd": 1.08}
SF_COLD_LOW = {"name": "sf_cold_low", "process": "sf", "temp": 0, "vdd": 1.08}


@pytest.mark.parametrize("share,status", [(4.9, "pass"), (5.1, "fail")])
def test_switch_share_just_past_the_limit(share, status):
    from pinsize.opcheck import switch_status

    assert switch_status(share, SS_COLD_LOW, False) == status
    assert switch_status(share, SF_COLD_LOW, True) == status


def test_load_switch_reported_away_from_its_rule_corner():
    from pinsize.opcheck import switch_status

    assert switch_status(9.9, SF_COLD_LOW, False) == "info"
    assert switch_status(9.9, SS_COLD_LOW, False) == "fail"
