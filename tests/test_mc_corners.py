from pathlib import Path

import pytest

from pinsize.mc_corners import CornersError, main, report, shares

ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, *lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def line(corner, share, row="mc_yield_corners", samples=40):
    return f'{row},"{corner} vdd=1.08, mean of {samples} samples",{share},,layout'


@pytest.mark.parametrize("passing,met", [(37, False), (38, True), (40, True)])
def test_count_just_either_side_of_38_of_40(tmp_path, passing, met):
    found = shares(values(tmp_path, line("ss_hot_low", passing / 40)), "mc_yield_corners")
    lines, held = report(found, ["ss_hot_low"], 40)
    assert held is met
    assert f"{passing:2d} of 40 samples pass  {'met' if met else 'missed'}" in lines[0]


@pytest.mark.parametrize("order", [("fs_hot_low", "tt_cold_low"), ("tt_cold_low", "fs_hot_low")])
def test_one_missed_corner_misses_the_row_in_either_order(tmp_path, order):
    shares_of = {"fs_hot_low": 35 / 40, "tt_cold_low": 1.0}
    found = shares(values(tmp_path, *(line(c, shares_of[c]) for c in order)), "mc_yield_corners")
    lines, held = report(found, list(order), 40)
    assert not held
    assert [text.split()[0] for text in lines] == list(order)


def test_other_rows_are_left_out(tmp_path):
    found = shares(values(tmp_path, line("tt", 0.5, row="mc_yield"), line("tt", 1.0),
                          "cmrr,tt vdd=1.08 sample 1,47.0,dB,layout"), "mc_yield_corners")
    assert found == {"tt": ("1.08", 1.0, 40)}


@pytest.mark.parametrize("lines,words", [
    ((line("tt", 1.0),), "no result for ss_hot_low"),
    ((line("tt", 1.0), line("ss_hot_low", 39 / 40, samples=30)), "30 samples"),
    ((line("tt", 1.0), line("ss_hot_low", 0.123)), "no whole count"),
])
def test_incomplete_results_fail(tmp_path, lines, words):
    found = shares(values(tmp_path, *lines), "mc_yield_corners")
    with pytest.raises(CornersError, match=words):
        report(found, ["tt", "ss_hot_low"], 40)


@pytest.mark.parametrize("text,words", [
    (HEADER + line("tt", "most") + "\n", "has the value"),
    (HEADER + line("tt", 1.5) + "\n", "not a share"),
    (HEADER + line("tt", 1.0) + "\n" + line("tt", 1.0) + "\n", "listed twice"),
    (HEADER + 'mc_yield_corners,"tt at 1.08",1.0,,layout\n', "is not 'CORNER"),
    ("rows,place,figure\n", "first line"),
    ("", "first line"),
])
def test_garbled_values_fail(tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(CornersError, match=words):
        shares(path, "mc_yield_corners")


def test_missing_values_fail(tmp_path):
    with pytest.raises(CornersError, match="cannot read"):
        shares(tmp_path / "absent.csv", "mc_yield_corners")


def test_command_exits_1_on_a_miss_and_0_when_met(tmp_path, capsys):
    path = values(tmp_path, line("ss_hot_low", 36 / 40), line("tt_cold_low", 1.0))
    args = [str(path), "--row", "mc_yield_corners", "--samples", "40"]
    assert main(args + ["--corner", "ss_hot_low", "--corner", "tt_cold_low"]) == 1
    assert "36 of 40 samples pass  missed" in capsys.readouterr().out
    assert main(args + ["--corner", "tt_cold_low"]) == 0
    assert main(args + ["--corner", "fs_hot_low"]) == 1


def test_study_row_covers_every_corner_at_the_low_supply():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "pga_mc_corners.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "pga.limits.toml").read_text())
    low = sorted(c["name"] for c in limits["corner"] if c["vdd"] == 1.08)
    (row,) = config["spec"]
    assert sorted(row["corners"]) == low and row["at"] == {"vdd": 1.08}
    assert sorted(make_list("MC_CORNERS")) == low
    # the committed gain table holds the corners of the locked row, which the study leaves to it
    locked = next(spec for spec in limits["spec"] if spec["name"] == "mc_yield")
    assert make_list("GAIN_CORNERS") == locked["corners"]


def make_list(name):
    """The words of a Makefile variable, over its continued lines."""
    lines = (ROOT / "Makefile").read_text().split(f"\n{name} :=")[1].splitlines()
    words = []
    for line in lines:
        words += line.replace("\\", " ").split()
        if not line.rstrip().endswith("\\"):
            return words
    raise AssertionError(f"{name} runs to the end of the Makefile")
