import os
import random
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECK = ROOT / "layout" / "check_guard_rings.py"
GROUPS = ROOT / "layout" / "guard_rings.toml"
GDS = ROOT / "build" / "gds" / "pga_gm.gds"
GENERATOR = ROOT / "layout" / "pga_gm.tcl"
CASES = ROOT / "tests" / "cases"
CASE_GROUPS = CASES / "rings.toml"


def run(*args, cwd=ROOT, timeout=300):
    return subprocess.run([str(arg) for arg in args], cwd=cwd, capture_output=True, text=True,
                          timeout=timeout)


def check(gds, groups=GROUPS, *extra):
    return run(PYTHON_EXE, CHECK, gds, "--groups", groups, *extra)


def passed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().endswith("PASS")


def failed(result):
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.strip().endswith("FAIL")


def refused(result, message):
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr
    assert "Traceback" not in result.stderr


def failing_groups(result):
    return [line.split()[1] for line in result.stdout.splitlines() if re.search(r"gates  FAIL", line)]


def found_counts(result):
    counts = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\S+ (\S+) .* (\d+) gates  ", line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    return counts


def write_groups(path, cell, groups):
    lines = []
    for name, entry in groups.items():
        lines += [f"[{cell}.{name}]", f"kind = \"{entry['kind']}\"", f"length = {entry['length']}",
                  f"gates = {entry['gates']}", ""]
    path.write_text("\n".join(lines))
    return path


def case_gds(tmp_path, case):
    gds = tmp_path / f"{case}.gds"
    result = run(PYTHON_EXE, CASES / "rings.py", case, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    return gds


@pytest.fixture(scope="module")
def built_gds():
    if not GDS.exists() or GDS.stat().st_mtime < GENERATOR.stat().st_mtime:
        result = run("make", "views", "layout", timeout=1800)
        assert result.returncode == 0, result.stdout + result.stderr
    assert GDS.exists()
    return GDS


# BUILT CELL
def test_built_cell_passes(built_gds):
    passed(check(built_gds))


def test_built_cell_without_one_ring_fails(built_gds, tmp_path):
    stripped = tmp_path / "stripped.gds"
    result = run(PYTHON_EXE, CASES / "strip_ring.py", built_gds, stripped)
    assert result.returncode == 0, result.stdout + result.stderr
    result = check(stripped)
    failed(result)
    assert len(failing_groups(result)) == 1


@pytest.mark.parametrize("delta", [1, -1])
def test_built_cell_wrong_count_fails(built_gds, tmp_path, delta):
    counts = found_counts(check(built_gds))
    with open(GROUPS, "rb") as handle:
        groups = tomllib.load(handle)["pga_gm"]
    assert set(counts) == set(groups)
    for name in groups:
        changed = {key: dict(entry) for key, entry in groups.items()}
        changed[name]["gates"] = counts[name] + delta
        result = check(built_gds, write_groups(tmp_path / f"{name}.toml", "pga_gm", changed))
        failed(result)
        assert failing_groups(result) == [name]


# CASES
@pytest.mark.parametrize("case", ["good", "gate_in", "outer", "double"])
def test_case_passes(tmp_path, case):
    passed(check(case_gds(tmp_path, case), CASE_GROUPS))


@pytest.mark.parametrize("case, group", [
    ("missing_ring", "tail"),
    ("gap", "pair"),
    ("wrong_kind_n", "pair"),
    ("wrong_kind_p", "load"),
    ("gate_out", "pair"),
])
def test_case_fails(tmp_path, case, group):
    result = check(case_gds(tmp_path, case), CASE_GROUPS)
    failed(result)
    assert failing_groups(result) == [group]


@pytest.mark.parametrize("delta", [1, -1])
def test_case_wrong_count_fails(tmp_path, delta):
    with open(CASE_GROUPS, "rb") as handle:
        groups = tomllib.load(handle)["rings"]
    groups["pair"]["gates"] += delta
    result = check(case_gds(tmp_path, "good"), write_groups(tmp_path / "rings.toml", "rings", groups))
    failed(result)
    assert failing_groups(result) == ["pair"]


# GROUPS OF ONE KIND AND LENGTH, TOLD APART BY GATE COUNT
SINK = {"kind": "n", "length": 0.5, "gates": 4}


def shared_groups(path, first_sink, **counts):
    with open(CASE_GROUPS, "rb") as handle:
        groups = tomllib.load(handle)["rings"]
    groups = {"sink": dict(SINK), **groups} if first_sink else {**groups, "sink": dict(SINK)}
    for name, gates in counts.items():
        groups[name]["gates"] = gates
    return write_groups(path, "rings", groups)


@pytest.mark.parametrize("first_sink", [True, False])
def test_shared_kind_and_length_passes(tmp_path, first_sink):
    result = check(case_gds(tmp_path, "shared"), shared_groups(tmp_path / "rings.toml", first_sink))
    passed(result)
    assert found_counts(result)["sink"] == 4 and found_counts(result)["pair"] == 2


@pytest.mark.parametrize("first_sink", [True, False])
@pytest.mark.parametrize("group, gates", [("sink", 5), ("sink", 3), ("pair", 3)])
def test_shared_kind_and_length_wrong_count_fails(tmp_path, first_sink, group, gates):
    groups = shared_groups(tmp_path / "rings.toml", first_sink, **{group: gates})
    result = check(case_gds(tmp_path, "shared"), groups)
    failed(result)
    assert failing_groups(result) == [group]


def test_shared_group_without_its_ring_fails(tmp_path):
    result = check(case_gds(tmp_path, "good"), shared_groups(tmp_path / "rings.toml", False))
    failed(result)
    assert failing_groups(result) == ["sink"]


# UNREADABLE INPUTS
def test_missing_gds(tmp_path):
    refused(check(tmp_path / "absent.gds"), "does not exist")


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(1).randbytes(8192))
    refused(check(gds), "cannot read GDS")


def test_truncated_gds(tmp_path):
    whole = case_gds(tmp_path, "good").read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[:len(whole) // 2])
    refused(check(gds, CASE_GROUPS), "cannot read GDS")


def test_missing_groups_file(tmp_path):
    refused(check(case_gds(tmp_path, "good"), tmp_path / "absent.toml"), "cannot read groups file")


def test_cell_not_listed(tmp_path):
    refused(check(case_gds(tmp_path, "good"), GROUPS), "cell rings is not listed")


def test_named_cell_option(tmp_path):
    passed(check(case_gds(tmp_path, "good"), CASE_GROUPS, "--cell", "rings"))


def test_unknown_cell_option(tmp_path):
    refused(check(case_gds(tmp_path, "good"), CASE_GROUPS, "--cell", "nocell"), "has no cell nocell")


@pytest.mark.parametrize("old, new, message", [
    ("gates = 2", "gates = \"two\"", "gates must be a positive integer"),
    ("gates = 2", "gates = 0", "gates must be a positive integer"),
    ("kind = \"p\"", "kind = \"x\"", "kind must be"),
    ("length = 0.5\n", "", "must have exactly kind, length and gates"),
    ("length = 0.5", "length = 0.5\nwidth = 5", "must have exactly kind, length and gates"),
    ("length = 0.5", "length = -0.5", "length must be a positive number"),
    ("gates = 3", "gates = 3 3", "garbled"),
    ("[rings.tail]", "[rings.tail", "garbled"),
])
def test_garbled_entry(tmp_path, old, new, message):
    text = CASE_GROUPS.read_text()
    assert old in text
    groups = tmp_path / "rings.toml"
    groups.write_text(text.replace(old, new, 1))
    refused(check(case_gds(tmp_path, "good"), groups), message)
