import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECK = ROOT / "layout" / "check_centroid.py"
CASES = ROOT / "tests" / "cases" / "centroid.py"


def checked(tmp_path, case):
    gds = tmp_path / f"{case}.gds"
    subprocess.run([PYTHON_EXE, str(CASES), case, str(gds)], check=True, capture_output=True, text=True)
    return subprocess.run([PYTHON_EXE, str(CHECK), str(gds)], capture_output=True, text=True, timeout=120)


def passed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().endswith("check_centroid: PASS")


def failed(result, words):
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.strip().endswith("check_centroid: FAIL")
    assert words in result.stdout + result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("case", ["good", "reversed", "shift_inside", "split_inside"])
def test_common_centroid_arrays_pass(tmp_path, case):
    passed(checked(tmp_path, case))


@pytest.mark.parametrize("case, words", [
    ("shift_outside", "pair0: its centroid is 1.01 pitches from the fixed pair's"),
    ("off_centre", "pair0: its centroid is 3.00 pitches"),
    ("split_outside", "pair0: its P and N units are 1.01 pitches apart"),
    ("no_dummy_right", "ends in LOAD_fixed_p_4, not a dummy"),
    ("no_dummy_left", "ends in LOAD_fixed_p_3, not a dummy"),
])
def test_a_pair_off_centre_or_a_missing_dummy_fails(tmp_path, case, words):
    failed(checked(tmp_path, case), words)


@pytest.mark.parametrize("case, words", [
    ("garbled", "LOAD_pair0_q_1 is neither"),
    ("no_fixed", "no unit of the fixed pair"),
])
def test_garbled_or_incomplete_arrays_fail(tmp_path, case, words):
    failed(checked(tmp_path, case), words)


def test_missing_gds_fails(tmp_path):
    result = subprocess.run([PYTHON_EXE, str(CHECK), str(tmp_path / "none.gds")], capture_output=True, text=True)
    failed(result, "does not exist")


def test_one_failing_file_fails_the_run_in_either_order(tmp_path):
    good, bad = (tmp_path / "good.gds"), (tmp_path / "off.gds")
    for case, path in (("good", good), ("off_centre", bad)):
        subprocess.run([PYTHON_EXE, str(CASES), case, str(path)], check=True)
    for order in ((good, bad), (bad, good)):
        result = subprocess.run([PYTHON_EXE, str(CHECK), *map(str, order)], capture_output=True, text=True)
        failed(result, "off.gds: FAIL pair0")
