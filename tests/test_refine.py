import json
from pathlib import Path

import optuna
import pytest

from pinsize import refine
from pinsize.cli import main
from pinsize.datasheet import read_datasheet
from pinsize.first_pass import CornerFigures, Design, FirstPassError, design_of, targets
from pinsize.lookup import Lookup
from pinsize.operating import Corner
from pinsize.sizing import read_sizing

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases"
FIRST = CASES / "refine_first_pass.toml"
UNITS = CASES / "refine_first_pass.json"


@pytest.fixture(scope="module")
def setting():
    sheet = read_datasheet(ROOT / "cace" / "pga.yaml")
    units = json.loads(UNITS.read_text())
    base = design_of(read_sizing(FIRST))
    base.scale = units["scale"]
    return Lookup(TABLES), base, targets(sheet), units["measured"]


def summary(results):
    return [(r["trial"], r["state"], round(r.get("score", 0.0), 9), tuple(sorted(r["choices"].items())))
            for r in results]


# THE SEARCH
def test_same_seed_same_trials(setting):
    lookup, base, t, measured = setting
    first = refine.search(lookup, base, t, measured, 3, seed=7)
    second = refine.search(lookup, base, t, measured, 3, seed=7)
    assert summary(first) == summary(second)
    assert first[0]["choices"] == refine.first_choices(base)


def test_trial_outside_the_tables_is_failed_not_zero(setting, monkeypatch):
    lookup, base, t, measured = setting
    monkeypatch.setitem(refine.SPACE, "gm_id_m1", (60.0, 61.0))
    results = refine.search(lookup, base, t, measured, 2, seed=1)
    later = [r for r in results if r["trial"] > 0]
    assert later and all(r["state"] == "failed" and "score" not in r for r in later)
    assert all(r["trial"] > 0 for r in results if r["state"] == "failed")


def test_search_starts_with_eight_random_trials(monkeypatch):
    real, samplers = optuna.create_study, []

    def create_study(**options):
        samplers.append(options["sampler"])
        return real(**options)

    def model_figures(*args):
        raise FirstPassError("no model in this test")

    monkeypatch.setattr(optuna, "create_study", create_study)
    monkeypatch.setattr(refine, "model_figures", model_figures)
    results = refine.search(None, Design(), None, None, refine.TRIALS, seed=1)
    assert len(results) == refine.TRIALS == 24
    assert samplers[0]._n_startup_trials == 8


# PICKS
def done(trial, **margins):
    return {"trial": trial, "state": "complete", "margins": margins}


def test_rank_in_both_orders():
    better, worse = done(5, gain_max=0.12, noise=0.3), done(2, gain_max=0.08, noise=0.5)
    failed = {"trial": 1, "state": "failed"}
    assert [r["trial"] for r in refine.rank([better, worse, failed])] == [5, 2]
    assert [r["trial"] for r in refine.rank([failed, worse, better])] == [5, 2]


def test_rank_tells_an_equal_least_margin_by_the_next():
    a, b = done(3, mc_yield=0.026, gain_max=0.05), done(4, mc_yield=0.026, gain_max=0.07)
    assert [r["trial"] for r in refine.rank([a, b])] == [4, 3]
    assert [r["trial"] for r in refine.rank([b, a])] == [4, 3]


def test_rank_ties_go_to_the_earlier_trial():
    a, b = done(3, gain_max=0.1), done(4, gain_max=0.1)
    assert [r["trial"] for r in refine.rank([b, a])] == [3, 4]


def test_score_is_the_least_margin_in_both_orders():
    assert refine.score({"gain_max": 0.06, "noise": 0.2, "swing": -0.01}) == (-0.01, "swing")
    assert refine.score({"swing": -0.01, "noise": 0.2, "gain_max": 0.06}) == (-0.01, "swing")


@pytest.mark.parametrize("value, limit, bound, sign", [
    (18.01, 18, "minimum", 1), (17.99, 18, "minimum", -1), (0.99, 1, "maximum", 1), (1.01, 1, "maximum", -1)])
def test_margin_just_either_side_of_a_limit(value, limit, bound, sign):
    assert refine.normalised(value, limit, bound) * sign > 0


def test_trim_margin_is_the_distance_from_one_microamp():
    t = targets(read_datasheet(ROOT / "cace" / "pga.yaml"))
    figures = [CornerFigures(corner, {7: 20.0, 0: 2.0}, 6.0, trim, {"M6": 0.1}, {}, 0.2, {"M6": 0.08})
               for corner, trim in (("tt", 3.0), (t.headroom.name, 1.6))]
    assert refine.model_margins(figures, t)["trim"] == pytest.approx(0.6)


def test_row_limits_come_from_the_datasheet():
    limits = refine.row_limits(read_datasheet(ROOT / "cace" / "pga.yaml"))
    assert limits == {"gain_max": 18, "gain_min": 4, "bandwidth": 4, "supply_current": 150, "output_cm": 50,
                      "noise": 40, "output_thd": 1, "mc_yield": 0.95}


# FINALISTS
def test_failed_ngspice_run_is_a_failed_finalist(tmp_path):
    broken = tmp_path / "pga.spice"
    broken.write_text(".subckt pga vdd vss\nXnothing a b nosuchmodel\n.ends\n")
    corner = Corner("tt", "tt", 1.2, 27)
    with pytest.raises(refine.RefineError, match="amp_tt"):
        refine.simulate(refine.Run("amp", corner), [broken], tmp_path)


# THE COMMAND
@pytest.mark.parametrize("text", [None, "name: pga\nparameters: [unclosed\n"])
def test_missing_or_garbled_datasheet_fails_before_any_run(tmp_path, capsys, text):
    sheet = tmp_path / "pga.yaml"
    if text is not None:
        sheet.write_text(text)
    runs, out = tmp_path / "runs", tmp_path / "sizing.toml"
    status = main(["refine", "--datasheet", str(sheet), "--first-pass", str(FIRST), "--runs", str(runs),
                   "--out", str(out)])
    assert status == 2 and not out.exists() and not runs.exists()
    assert "pga.yaml" in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "{\"measured\": {}", "{\"scale\": {}}"])
def test_missing_or_garbled_first_pass_values_fail_before_any_run(tmp_path, capsys, text):
    first = tmp_path / "first_pass.toml"
    first.write_text(FIRST.read_text())
    if text is not None:
        (tmp_path / "first_pass.json").write_text(text)
    runs, out = tmp_path / "runs", tmp_path / "sizing.toml"
    status = main(["refine", "--first-pass", str(first), "--runs", str(runs), "--out", str(out)])
    assert status == 2 and not out.exists() and not runs.exists()
    assert "first_pass.json" in capsys.readouterr().err
