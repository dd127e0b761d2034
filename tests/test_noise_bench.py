import math
import shutil
from pathlib import Path

import pytest

from pinsize.spice import kit_lib, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise" / "noise.sp"
CONTRIBUTIONS = ROOT / "benches" / "noise" / "contributions.sp"
CELLS = ["pga_gm", "pga_core", "pga_bias", "pga"]


def circuit(deck):
    """The title and the element lines of a deck, without its control block."""
    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:])
    assert ".control" in body, f"{deck} has no control block"
    return lines[0], body.split(".control", 1)[0]


def with_header(title, body, control):
    header = [f".lib {kit_lib()} tt", ".temp 27", ".param vdd=1.2"]
    header += [f".include {ROOT / 'design' / cell / (cell + '.spice')}" for cell in CELLS]
    return "\n".join([title, *header, body, control])


def device_totals(values):
    """Output noise density of each device, the vectors of the summary that have generators under them."""
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]
    names.sort()
    totals = {}
    for i, name in enumerate(names[:-1]):
        following = names[i + 1]
        if following.startswith(name + ".") or following.startswith(name + "_"):
            totals[name] = values[name]
    return totals


def test_input_referred_noise_matches_sum_of_devices(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    title, body = circuit(BENCH)
    bench_control = ".control" + BENCH.read_text().split(".control", 1)[1]
    figures = run_deck(with_header(title, body, bench_control), tmp_path, "noise", count=3)

    helper_title, _ = circuit(CONTRIBUTIONS)
    helper_control = ".control" + CONTRIBUTIONS.read_text().split(".control", 1)[1]
    values = run_deck(with_header(helper_title, body, helper_control), tmp_path, "contributions")

    totals = device_totals(values)
    pair = [name for name in totals if ".xgm.xm1p." in name or ".xgm.xm1n." in name]
    assert len(pair) == 2, "the summary lists no input pair"
    assert len(totals) > 100, f"only {len(totals)} devices in the summary"

    # Densities add in power
    output = math.sqrt(sum(value ** 2 for value in totals.values()))
    assert output == pytest.approx(values["onoise_spectrum"], rel=1e-3)
    by_hand_nv = 1e9 * output / values["pin_gain"]
    assert figures["irn_nv"] == pytest.approx(by_hand_nv, rel=0.03)
