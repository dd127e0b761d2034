"""The CACE datasheets of pga and pga_bias against the locked limits, and pinsize's reader of them."""

import copy
import logging
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

from pinsize.datasheet import DatasheetError, read_datasheet

ROOT = Path(__file__).resolve().parents[1]
LOCK = ROOT / "signoff" / "pga.limits.toml"
CACE = ROOT / "cace"
CASES = ROOT / "tests" / "cases"
BLOCK = "pga"           # the cell of a lock row that names none
SHEETS = ("pga", "pga_bias")
PGA_PINS = ("vdd", "vss", "inp", "inn", "outp", "outn", "b3", "b2", "b1", "b0", "rs", "vcm_ref")
BIAS_PINS = ("vbp", "vbi", "vfb", "ct", "vcm_ref", "vdd", "vss")


def lock():
    return tomllib.loads(LOCK.read_text())


def sheet_path(cell):
    return CACE / f"{cell}.yaml"


def monte_carlo(spec):
    """The lock's Monte Carlo settings of a row, in the reader's terms, or None."""
    if "samples" not in spec:
        return None
    return (spec["samples"], spec.get("statistic"), tuple(spec.get("corners", ())), dict(spec.get("at", {})))


def read_monte_carlo(row):
    m = row.monte_carlo
    return None if m is None else (m.samples, m.statistic, m.corners, dict(m.at))


def differences(limits, sheets):
    """Every disagreement between the lock and the datasheets, both ways; [] when they agree."""
    found = []
    by_cell = {sheet.name: sheet for sheet in sheets}
    locked = set()
    for spec in limits["spec"]:
        cell, name = spec.get("cell", BLOCK), spec["name"]
        locked.add((cell, name))
        if cell not in by_cell:
            found.append(f"{name}: no datasheet of cell {cell}")
            continue
        try:
            row = by_cell[cell].row(name)
        except KeyError:
            found.append(f"{name}: not in the datasheet of {cell}")
            continue
        for what, want, got in (("figure", spec["figure"], row.figure),
                                ("min", spec.get("min"), row.minimum),
                                ("max", spec.get("max"), row.maximum),
                                ("unit", spec.get("unit"), row.unit),
                                ("stretch", spec.get("stretch", False), row.stretch),
                                ("monte carlo", monte_carlo(spec), read_monte_carlo(row))):
            if want != got:
                found.append(f"{cell}.{name}: {what} is {got!r} in the datasheet, {want!r} in the lock")
    for sheet in sheets:
        for row in sheet.rows:
            if (sheet.name, row.name) not in locked:
                found.append(f"{sheet.name}.{row.name}: in the datasheet, not in the lock")
        want = {(c["name"], c["process"], c["vdd"], c["temp"]) for c in limits["corner"]}
        got = {(c.name, c.process, c.vdd, c.temp) for c in sheet.corners}
        if len(sheet.corners) != len(limits["corner"]) or want != got:
            found.append(f"{sheet.name}: corners {sorted(got ^ want)} differ from the lock's")
    return found


@pytest.fixture(scope="module")
def sheets():
    return [read_datasheet(sheet_path(cell)) for cell in SHEETS]


# THE DATASHEETS AGAINST THE LOCK
def test_datasheets_agree_with_the_lock(sheets):
    assert differences(lock(), sheets) == []


@pytest.mark.parametrize("spec", lock()["spec"], ids=lambda spec: spec["name"])
def test_every_lock_row_is_in_its_datasheet(spec):
    row = read_datasheet(sheet_path(spec.get("cell", BLOCK))).row(spec["name"])
    assert row.figure == spec["figure"]
    assert row.minimum == spec.get("min")
    assert row.maximum == spec.get("max")
    assert row.unit == spec.get("unit")
    assert row.stretch is spec.get("stretch", False)
    assert read_monte_carlo(row) == monte_carlo(spec)


def test_every_datasheet_row_is_in_the_lock(sheets):
    locked = {(spec.get("cell", BLOCK), spec["name"]) for spec in lock()["spec"]}
    rows = {(sheet.name, row.name) for sheet in sheets for row in sheet.rows}
    assert rows <= locked, sorted(rows - locked)


@pytest.mark.parametrize("cell", SHEETS)
def test_the_21_corners_agree_with_the_lock(sheets, cell):
    sheet = next(s for s in sheets if s.name == cell)
    corners = lock()["corner"]
    assert len(corners) == 21
    assert [(c.name, c.process, c.vdd, c.temp) for c in sheet.corners] == \
        [(c["name"], c["process"], c["vdd"], c["temp"]) for c in corners]


def test_pins_in_order(sheets):
    pga, bias = sheets
    assert tuple(pin.name for pin in pga.pins) == PGA_PINS
    assert tuple(pin.name for pin in bias.pins) == BIAS_PINS
    assert {pin.name for pin in pga.pins if pin.type == "digital"} == {"b3", "b2", "b1", "b0", "rs"}
    supplies = {pin.name: pin.type for pin in bias.pins if pin.type in ("power", "ground")}
    assert supplies == {"vdd": "power", "vss": "ground"}


def test_default_conditions(sheets):
    conditions = sheets[0].conditions
    assert conditions["vdd"]["typical"] == 1.2 and conditions["vdd"]["minimum"] == 1.08
    assert (conditions["temperature"]["minimum"], conditions["temperature"]["typical"],
            conditions["temperature"]["maximum"]) == (0, 27, 85)
    assert conditions["corner"]["typical"] == "tt"
    assert conditions["cl"]["typical"] == 2 and conditions["cl"]["unit"] == "pF"
    assert (conditions["f_band"]["minimum"], conditions["f_band"]["maximum"]) == (1.5, 2.5)
    assert conditions["f_gain"]["typical"] == 2
    assert conditions["gain_window"]["typical"] == 1 and conditions["gain_window"]["unit"] == "dB"
    assert conditions["cm_window"]["typical"] == 50 and conditions["cm_window"]["unit"] == "mV"


def test_the_monte_carlo_row(sheets):
    row = sheets[0].row("mc_yield")
    assert (row.minimum, row.monte_carlo.samples, row.monte_carlo.statistic) == (0.95, 40, "mean")
    assert row.monte_carlo.corners == ("tt", "ss_hot_low", "fs_hot_low") and row.monte_carlo.at == {"vdd": 1.08}
    assert sheets[0].row("cmrr").monte_carlo.corners == ("tt",)


def test_bias_current_is_a_stretch_row_with_its_window(sheets):
    row = sheets[1].row("bias_current")
    assert (row.minimum, row.maximum, row.stretch, row.unit, row.cell) == (9.5, 10.5, True, "uA", "pga_bias")


# ONE UNIT OFF
def changed_copy(tmp_path, cell, edit):
    data = yaml.safe_load(sheet_path(cell).read_text())
    edit(data)
    folder = tmp_path / "cace"
    folder.mkdir(exist_ok=True)
    path = folder / f"{cell}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False, allow_unicode=True))
    return path


def result(data, name):
    for param in data["parameters"].values():
        if name in param.get("spec", {}):
            return param, param["spec"][name]
    raise KeyError(name)


BOUNDS = [(spec.get("cell", BLOCK), spec["name"], bound) for spec in lock()["spec"]
          for bound in ("minimum", "maximum") if bound[:3] in spec]


@pytest.mark.parametrize("delta", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("cell,name,bound", BOUNDS, ids=[f"{n}.{b}" for _, n, b in BOUNDS])
def test_a_limit_one_unit_off_fails_the_comparison(tmp_path, cell, name, bound, delta):
    def edit(data):
        result(data, name)[1][bound]["value"] += delta

    changed = read_datasheet(changed_copy(tmp_path, cell, edit))
    sheets = [changed if c == cell else read_datasheet(sheet_path(c)) for c in SHEETS]
    found = differences(lock(), sheets)
    assert len(found) == 1 and found[0].startswith(f"{cell}.{name}: {bound[:3]} is ")


def test_bounds_cover_every_numeric_limit():
    assert len(BOUNDS) == sum(("min" in s) + ("max" in s) for s in lock()["spec"]) == 17


@pytest.mark.parametrize("samples", [39, 41])
def test_a_sample_count_off_fails_the_comparison(tmp_path, samples):
    def edit(data):
        result(data, "mc_yield")[0]["conditions"]["iterations"]["maximum"] = samples

    sheets = [read_datasheet(changed_copy(tmp_path, "pga", edit)), read_datasheet(sheet_path("pga_bias"))]
    assert [f for f in differences(lock(), sheets) if "monte carlo" in f]


def test_a_stretch_row_made_binding_fails_the_comparison(tmp_path):
    def edit(data):
        del result(data, "cmrr")[1]["minimum"]["fail"]

    sheets = [read_datasheet(changed_copy(tmp_path, "pga", edit)), read_datasheet(sheet_path("pga_bias"))]
    assert differences(lock(), sheets) == ["pga.cmrr: stretch is False in the datasheet, True in the lock"]


def test_a_dropped_row_and_an_extra_row_fail_the_comparison(tmp_path):
    def edit(data):
        spec = result(data, "noise")[0]["spec"]
        spec["noise_1mhz"] = copy.deepcopy(spec.pop("noise"))
        data["parameters"]["noise"]["tool"]["ngspice"]["variables"].append("noise_1mhz")

    sheets = [read_datasheet(changed_copy(tmp_path, "pga", edit)), read_datasheet(sheet_path("pga_bias"))]
    found = differences(lock(), sheets)
    assert "noise: not in the datasheet of pga" in found
    assert "pga.noise_1mhz: in the datasheet, not in the lock" in found


def test_a_missing_corner_fails_the_comparison(tmp_path):
    def edit(data):
        for param in data["parameters"].values():
            if "corner" in param.get("conditions", {}) and "enumerate" in param["conditions"]["corner"]:
                param["conditions"]["corner"]["enumerate"] = ["tt", "ss", "ff", "sf"]
        result(data, "mc_yield")[1]["corners"] = ["tt", "ss_hot_low"]

    sheets = [read_datasheet(changed_copy(tmp_path, "pga", edit)), read_datasheet(sheet_path("pga_bias"))]
    assert len(sheets[0].corners) == 17
    assert any(f.startswith("pga: corners") for f in differences(lock(), sheets))


# REFUSALS
def refused(path, *words):
    with pytest.raises(DatasheetError) as caught:
        read_datasheet(path)
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message
    return message


def test_missing_file(tmp_path):
    refused(tmp_path / "cace" / "absent.yaml", "no such file")


def test_garbled_file():
    refused(CASES / "datasheet_garbled.yaml", "garbled")


def test_not_a_datasheet():
    refused(CASES / "datasheet_not_a_datasheet.yaml", "not a CACE datasheet")


def test_row_without_a_limit():
    refused(CASES / "datasheet_no_limit.yaml", "row gain_max", "no limit")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.yaml"
    path.write_text("")
    refused(path, "not a CACE datasheet")


def test_key_written_twice(tmp_path):
    text = sheet_path("pga").read_text().replace("        minimum:\n          value: 18\n",
                                                   "        minimum:\n          value: 18\n"
                                                   "        minimum:\n          value: 17\n", 1)
    path = tmp_path / "pga.yaml"
    path.write_text(text)
    refused(path, "garbled", "'minimum' is written twice")


@pytest.mark.parametrize("case,edit,words", [
    ("a non-numeric limit",
     lambda d: result(d, "gain_max")[1]["minimum"].update(value="18 dB"), ("row gain_max", "not a number")),
    ("a row bound half stretch",
     lambda d: result(d, "gain_min")[1].update(minimum={"value": 0, "fail": False}), ("row gain_min", "as a whole")),
    ("a stretch row without a bound that reports nothing",
     lambda d: result(d, "cmrr")[1].update(minimum={"value": "any", "fail": False}), ("row cmrr", "as any")),
    ("a minimum above the maximum",
     lambda d: result(d, "gain_max")[1].update(maximum={"value": 17}), ("row gain_max", "above maximum")),
    ("a row no variable of its tool names",
     lambda d: d["parameters"]["noise"]["tool"]["ngspice"]["variables"].remove("noise"), ("row noise", "not a result")),
    ("a row without a figure",
     lambda d: result(d, "psrr")[1].pop("figure"), ("row psrr", "no figure")),
    ("an average over the corners",
     lambda d: result(d, "bandwidth")[1]["minimum"].update(calculation="average"), ("row bandwidth", "every corner")),
    ("a Monte Carlo row that does not set what it collates",
     lambda d: d["parameters"]["mc"]["conditions"].pop("iterations"), ("row mc_yield", "iterations")),
    ("a Monte Carlo step of zero",
     lambda d: d["parameters"]["mc"]["conditions"]["iterations"].update(stepsize=0), ("row mc_yield", "step")),
    ("Monte Carlo corners that are no list of names",
     lambda d: result(d, "mc_yield")[1].update(corners="tt, ss_hot_low"), ("row mc_yield", "distinct corner names")),
    ("a Monte Carlo corner named twice",
     lambda d: result(d, "mc_yield")[1].update(corners=["tt", "tt"]), ("row mc_yield", "distinct corner names")),
    ("a Monte Carlo corner the datasheet does not have",
     lambda d: result(d, "mc_yield")[1].update(corners=["tt", "nokit_hot_low"]), ("row mc_yield", "nokit_hot_low")),
    ("named corners on a row that is not Monte Carlo",
     lambda d: result(d, "noise")[1].update(corners=["tt"]), ("row noise", "only a Monte Carlo row")),
    ("an unknown tool",
     lambda d: d["parameters"]["loop"].update(tool={"spectre": {"template": "x.scs"}}), ("parameter loop", "spectre")),
    ("two sweeps",
     lambda d: d["parameters"]["loop"].update(conditions={"corner": {"enumerate": ["tt"]}}), ("same corners",)),
    ("no typical corner",
     lambda d: d["default_conditions"]["corner"].pop("typical"), ("typical corner",)),
    ("a pin of no CACE type",
     lambda d: d["pins"]["rs"].update(type="logic"), ("pin rs",)),
])
def test_refused_rows(tmp_path, case, edit, words):
    refused(changed_copy(tmp_path, "pga", edit), *words)


def unbounded(data):
    """bias_current as a stretch row without a limit, its minimum and maximum written as any."""
    spec = result(data, "bias_current")[1]
    spec["minimum"]["value"] = spec["maximum"]["value"] = "any"
    return spec


def test_a_stretch_row_without_its_any_bounds_is_refused(tmp_path):
    def edit(data):
        spec = unbounded(data)
        del spec["minimum"], spec["maximum"]

    refused(changed_copy(tmp_path, "pga_bias", edit), "row bias_current", "no limit")


def test_a_row_without_a_limit_made_binding_is_refused(tmp_path):
    def edit(data):
        spec = unbounded(data)
        for entry in ("minimum", "typical", "maximum"):
            del spec[entry]["fail"]

    refused(changed_copy(tmp_path, "pga_bias", edit), "row bias_current", "no limit")


def test_a_stretch_row_without_a_limit_is_read(tmp_path):
    row = read_datasheet(changed_copy(tmp_path, "pga_bias", unbounded)).row("bias_current")
    assert (row.minimum, row.maximum, row.stretch) == (None, None, True)


# CACE'S LOG
def test_a_cace_warning_lands_in_the_datasheet_and_not_in_the_root_log(tmp_path, caplog):
    path = changed_copy(tmp_path, "pga", lambda data: data.pop("authorship"))
    with caplog.at_level(logging.DEBUG):
        sheet = read_datasheet(path)
    assert sheet.warnings == ("Could not find authorship entry.",)
    assert [r.getMessage() for r in caplog.records if r.name == "__cace__"] == []


# THE COMMAND
def files(folder):
    return sorted(p.relative_to(folder) for p in folder.rglob("*"))


def run(path, cwd):
    env = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "pinsize.cli", "datasheet", str(path)], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=120)


def test_command_refuses_a_garbled_file_and_writes_nothing(tmp_path):
    garbled = tmp_path / "cace" / "pga.yaml"
    garbled.parent.mkdir()
    garbled.write_text((CASES / "datasheet_garbled.yaml").read_text())
    before, cases, cace = files(tmp_path), files(CASES), files(CACE)
    done = run(garbled, tmp_path)
    assert done.returncode == 2
    assert "garbled" in done.stderr and str(garbled) in done.stderr
    assert done.stdout == ""
    assert files(tmp_path) == before and files(CASES) == cases and files(CACE) == cace
    assert garbled.read_text() == (CASES / "datasheet_garbled.yaml").read_text()


@pytest.mark.parametrize("case", ["datasheet_no_limit.yaml", "datasheet_not_a_datasheet.yaml"])
def test_command_refuses_other_files(tmp_path, case):
    done = run(CASES / case, tmp_path)
    assert done.returncode == 2 and done.stdout == "" and files(tmp_path) == []


def test_command_prints_the_rows(tmp_path):
    done = run(sheet_path("pga"), tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "corners: 21:" in done.stdout
    table = lines[lines.index(next(l for l in lines if l.startswith("row "))) + 1:]
    assert sorted(line.split()[0] for line in table) == sorted(s["name"] for s in lock()["spec"] if "cell" not in s)
    assert files(tmp_path) == []
