import math
import re
import shutil
from pathlib import Path

import pytest

from pinsize.spice import SpiceError, kit_lib, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise" / "noise.sp"
CONTRIBUTIONS = ROOT / "benches" / "noise" / "contributions.sp"
CELLS = ["pga_gm", "pga_core", "pga_bias", "pga"]
BOLTZMANN = 1.380649e-23
NOISE_STEP = "* NOISE AT CODE 7"
STAND_IN = re.compile(r"^(rstand|gstand|iprobe)", re.I)


def circuit(deck):
    """The title and the element lines of a deck, without its control block."""
    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:])
    assert ".control" in body, f"{deck} has no control block"
    return lines[0], body.split(".control", 1)[0]


def with_header(title, body, control, temp=27):
    header = [f".lib {kit_lib()} tt", f".temp {temp}", ".param vdd=1.2"]
    header += [f".include {ROOT / 'design' / cell / (cell + '.spice')}" for cell in CELLS]
    return "\n".join([title, *header, body, control])


def bench_control():
    """The bench's control block, split where the stand-ins are set and the noise run starts."""
    control = ".control" + BENCH.read_text().split(".control", 1)[1]
    assert NOISE_STEP in control, f"{BENCH} has no '{NOISE_STEP}' step"
    stand_ins, noise = control.split(NOISE_STEP, 1)
    return stand_ins, noise


def without_stand_ins(body):
    lines = [line for line in body.splitlines() if not STAND_IN.match(line)]
    assert len(lines) < len(body.splitlines()), "the bench has no gate-bias stand-ins"
    return "\n".join(lines)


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
    stand_ins, noise = bench_control()
    figures = run_deck(with_header(title, body, stand_ins + NOISE_STEP + noise), tmp_path, "noise", count=3)

    # The stand-ins are set as the bench sets them before the summary runs
    helper_title, _ = circuit(CONTRIBUTIONS)
    helper_control = stand_ins + CONTRIBUTIONS.read_text().split(".control", 1)[1]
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


def test_stand_ins_keep_the_gain_and_add_the_strings_noise(tmp_path):
    title, body = circuit(BENCH)
    stand_ins, noise = bench_control()
    counted = run_deck(with_header(title, body, stand_ins + NOISE_STEP + noise), tmp_path, "counted", count=5)
    plain = run_deck(with_header(title, without_stand_ins(body), ".control" + noise), tmp_path, "plain", count=3)
    assert counted["gain_db"] == pytest.approx(plain["gain_db"], abs=0.01)

    # Each string's noise current, across the string, referred to the input by the AC transfer of a current
    # there against the differential gain
    transfer = without_stand_ins(body) + """
itestp xdut.vbi xdut.xcore.gp dc 0 ac 0
itestn xdut.vbi xdut.xcore.gn dc 0 ac 0
"""
    control = """.control
set num_threads=1
ac lin 1 2e6 2e6
let gain = mag(v(outp) - v(outn))
print gain
alter @vid[acmag] = 0
alter @itestp[acmag] = 1
ac lin 1 2e6 2e6
let zp = mag(v(outp) - v(outn))
print zp
alter @itestp[acmag] = 0
alter @itestn[acmag] = 1
ac lin 1 2e6 2e6
let zn = mag(v(outp) - v(outn))
print zn
.endc
.end"""
    values = run_deck(with_header(title, transfer, control), tmp_path, "transfer", count=3)
    kelvin = 27 + 273.15
    strings = 0.0
    for side in ("p", "n"):
        ohms = 1e3 * counted[f"rbias_{side}_kohm"]
        assert 600e3 < ohms < 1000e3, f"string {side} reads {ohms:.0f} Ohm"
        strings += 4 * BOLTZMANN * kelvin / ohms * (values[f"z{side}"] / values["gain"]) ** 2
    by_hand_nv = math.sqrt(plain["irn_nv"] ** 2 + 1e18 * strings)
    assert counted["irn_nv"] > plain["irn_nv"] + 0.5
    assert counted["irn_nv"] == pytest.approx(by_hand_nv, rel=0.03)


def test_stand_ins_on_a_missing_net_fail_the_run(tmp_path):
    title, body = circuit(BENCH)
    stand_ins, noise = bench_control()
    assert "xdut.xcore.gp" in body
    deck = with_header(title, body.replace("xdut.xcore.gp", "xdut.xcore.gq"), stand_ins + NOISE_STEP + noise)
    with pytest.raises(SpiceError):
        run_deck(deck, tmp_path, "misplaced")


@pytest.mark.parametrize("current, passes", [("4.99n", False), ("5.01n", True), ("19.97n", True), ("19.99n", False)])
def test_string_range_just_either_side(tmp_path, current, passes):
    # The bench divides by 10 nA, so pushing another current scales the reading of the 800.5 kOhm strings
    # at tt to just either side of 400 kOhm and 1.6 MOhm.
    title, body = circuit(BENCH)
    stand_ins, noise = bench_control()
    pushed = stand_ins.replace("alter iprobep dc = 10n", f"alter iprobep dc = {current}")
    pushed = pushed.replace("alter iproben dc = 10n", f"alter iproben dc = {current}")
    assert pushed.count(current) == 2
    deck = with_header(title, body, pushed + NOISE_STEP + noise)
    if passes:
        run_deck(deck, tmp_path, "pushed", count=5)
    else:
        with pytest.raises(SpiceError):
            run_deck(deck, tmp_path, "pushed")
