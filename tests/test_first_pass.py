import json
import math
from dataclasses import replace
from itertools import count
from pathlib import Path

import pytest
from scipy.constants import Boltzmann, zero_Celsius

from pinsize.datasheet import read_datasheet
from pinsize.first_pass import (BIAS_NOISE, CODES, DIVIDER_LOSS_DB, HIGHPASS_FRACTION, MSW_SOURCES, SATURATION_MARGIN,
                                SWING_MARGIN, TRIM_MINIMUM, CornerFigures, Design, FirstPassError, Path1, check,
                                check_swing, corner_figures, corner_values, db, design_of, first_pass, gain, pole,
                                least_swing, length_for, predicted, DRAWN, NO_WIRING, Wiring, path_at, rs_value, replica_fingers, set_replica, switch_at, targets,
                                with_unit, worst)
from pinsize.lookup import Lookup
from pinsize.sizing import read_sizing
from pinsize.spice import kit_lib, run_deck

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "pga" / "sizing.toml"
DESIGN = ROOT / "design"
TABLES = ROOT / "build" / "tables"
NETLISTS = [DESIGN / cell / f"{cell}.spice" for cell in ("pga_gm", "pga_core", "pga_bias", "pga")]
UNITS = ROOT / "tests" / "cases" / "refine_first_pass.json"
GAIN_LIMITS = targets(read_datasheet(ROOT / "cace" / "pga.yaml")).gain_limits


def ac_deck(corner, code):
    word_on, rs = CODES[code]
    bits = "\n".join(f"vb{i} b{i} 0 {corner.vdd if i < word_on else 0}" for i in range(4))
    includes = "\n".join(f".include {path}" for path in NETLISTS)
    half = corner.vdd / 2
    return f"""* code {code} gain of the whole pga at 2 MHz, {corner.name}
.lib {kit_lib()} {corner.process}
{includes}
.temp {corner.temp:g}
vdd vdd 0 {corner.vdd}
vss vss 0 0
vinp inp 0 dc {half} ac 0.5
vinn inn 0 dc {half} ac 0.5 180
{bits}
vrs rs 0 {corner.vdd if rs else 0}
cop outp 0 2p
con outn 0 2p
xdut vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref pga
.control
set num_threads=1
ac lin 1 2e6 2e6
let gain = vdb(outp, outn)
print gain
.endc
.end
"""


# THE FIRST PASS AGAINST NGSPICE
@pytest.mark.parametrize("corner_name", ["tt", "fs_hot_low", "ss_cold_low"])
def test_code_7_gain_agrees_with_an_ac_run(tmp_path, corner_name):
    sheet = read_datasheet(ROOT / "cace" / "pga.yaml")
    figures = predicted(sheet, read_sizing(SIZING), Lookup(TABLES), corner_name, tmp_path / "units", NO_WIRING)
    corner = next(c for c in targets(sheet).corners if c.name == corner_name)
    simulated = run_deck(ac_deck(corner, 7), tmp_path, "ac", count=1)["gain"]
    assert abs(figures.gains_db[7] - simulated) <= 0.3, (figures.gains_db[7], simulated)


def swing_deck(corner, code):
    """The pga at the output level of the THD row, with the drain of M6 and its vdsat saved."""
    m6 = "@m.xdut.xcore.xgm.xm6p.msky130_fd_pr__nfet_01v8"
    deck = ac_deck(corner, code).replace("vinp inp 0 dc {0} ac 0.5\nvinn inn 0 dc {0} ac 0.5 180".format(corner.vdd / 2),
                                         f"vic cm 0 {corner.vdd / 2}\nvid id 0 dc 0 ac 1 sin(0 0 2e6)\n"
                                         "einp inp cm id 0 0.5\neinn inn cm id 0 -0.5")
    control = f"""set num_threads=1
op
print v(xdut.xcore.xgm.sp)
ac lin 1 2e6 2e6
let amplitude = 0.15 / mag(v(outp) - v(outn))
set amplitude = "$&amplitude"
let phase = -180 / pi * atan(1 / (2 * pi * 2e6 * 2e-12 * 800e3))
set phase = "$&phase"
alter @vid[sin] = [ 0 $amplitude 2e6 0 0 $phase ]
save {m6}[vds] {m6}[vdsat]
tran 2.5n 2u 1u
let margin = {m6}[vds] - {m6}[vdsat]
let least = minimum(margin)
print least
.endc"""
    start = deck.index("set num_threads=1")
    return deck[:start] + control + deck[deck.index(".endc") + len(".endc"):]


def test_swing_margin_agrees_with_a_transient(tmp_path):
    # ss, 0 C, 1.08 V, code 0: the corner and code that bind. The pass reads V(S) about 10 mV high
    # (the replica's RV is a whole number of units), so 8 mV still tells a halved or a doubled margin.
    sheet = read_datasheet(ROOT / "cace" / "pga.yaml")
    figures = predicted(sheet, read_sizing(SIZING), Lookup(TABLES), "ss_cold_low", tmp_path / "units", NO_WIRING)
    corner = next(c for c in targets(sheet).corners if c.name == "ss_cold_low")
    simulated = run_deck(swing_deck(corner, 0), tmp_path, "swing", count=2)
    assert abs(figures.vs - simulated["v(xdut.xcore.xgm.sp)"]) <= 0.015, (figures.vs, simulated)
    assert abs(figures.swings["M6"] - simulated["least"]) <= 0.008, (figures.swings["M6"], simulated)


# THE MODEL AT TT
def typical_figures():
    """First-pass figures of the committed design at tt, on the unit values kept in tests/cases."""
    t = targets(read_datasheet(ROOT / "cace" / "pga.yaml"))
    lookup, design = Lookup(TABLES), design_of(read_sizing(SIZING))
    set_replica(lookup, design, t.typical)
    values = corner_values(lookup, design, t, json.loads(UNITS.read_text())["measured"], t.typical)
    return corner_figures(lookup, design, t, values, t.typical)


# WIRING TERMS
def typical_paths():
    """The path of the committed design at tt on the schematic and with the drawn wiring."""
    t = targets(read_datasheet(ROOT / "cace" / "pga.yaml"))
    lookup, found = Lookup(TABLES), {}
    for wiring in (NO_WIRING, DRAWN):
        design = design_of(read_sizing(SIZING), wiring)
        set_replica(lookup, design, t.typical)
        values = corner_values(lookup, design, t, json.loads(UNITS.read_text())["measured"], t.typical)
        found[wiring] = (design, values, path_at(lookup, design, t.typical, t, values))
    return found


def test_wiring_adds_its_capacitance_at_the_outputs_and_the_gates():
    paths = typical_paths()
    (design, _, bare), (_, _, drawn) = paths[NO_WIRING], paths[DRAWN]
    units = design.fixed / 3 + sum(design.pairs)
    assert drawn.c_out - bare.c_out == pytest.approx(units * DRAWN.load_c, rel=1e-9)
    c1 = design.c1_units * json.loads(UNITS.read_text())["measured"]["tt"]["C1"]
    gate = c1 * (1 / drawn.divider - 1) - c1 * (1 / bare.divider - 1)
    assert gate == pytest.approx(DRAWN.gate_c, rel=1e-6)


def test_wiring_adds_its_resistance_to_every_unit_and_to_msw():
    paths = typical_paths()
    (design, bare, _), (_, drawn, _) = paths[NO_WIRING], paths[DRAWN]
    assert drawn["RU"] - bare["RU"] == pytest.approx(DRAWN.link)
    assert drawn["RU_body"] == bare["RU_body"] == bare["RU"]
    # rs low: 4 outer and the inner units, each with its link
    assert rs_value(design, drawn, 0) - rs_value(design, bare, 0) == pytest.approx(
        (2 * 2 + design.inner) * DRAWN.link)
    # rs high: the inner units in parallel with MSW and its wiring, by hand
    inner = design.inner * drawn["RU"]
    ron = drawn["MSW"] / design.fingers["MSW"] + DRAWN.msw
    assert rs_value(replace(design, wiring=DRAWN), drawn, 1) == pytest.approx(4 * drawn["RU"] + inner * ron / (inner + ron))


def test_wiring_takes_code_7_and_its_pole_to_the_extracted_figures():
    # the extraction study of the committed layout at tt (doc/pga_core.rst): code 7 loses 0.460 dB at 2 MHz
    # from schematic to rc, and its -3 dB bandwidth goes from 5.104 to 4.537 MHz
    t = targets(read_datasheet(ROOT / "cace" / "pga.yaml"))
    paths = typical_paths()
    (bare_design, bare_values, bare), (design, values, drawn) = paths[NO_WIRING], paths[DRAWN]
    loss = db(gain(design, drawn, values, 7, t.f_signal)) - db(gain(bare_design, bare, bare_values, 7, t.f_signal))
    assert loss == pytest.approx(-0.460, abs=0.05)
    ratio = pole(design, drawn, values) / pole(bare_design, bare, bare_values)
    assert ratio == pytest.approx(4.537 / 5.104, abs=0.03)


def test_typical_gains_fall_from_code_7_to_code_0():
    gains = typical_figures().gains_db
    order = [gains[code] for code in range(7, -1, -1)]
    assert all(a > b for a, b in zip(order, order[1:])), gains


def test_replica_stacks_follow_the_current_of_an_m1_finger():
    # at 10 uA each of four M1 fingers carries one stack's current, at 20 uA that of two
    assert [replica_fingers(Design(i1=i1, fingers={"M1": 4})) for i1 in (10e-6, 20e-6)] == [1, 2]


# COUPLING CAPACITOR
def stubbed_pass(monkeypatch, unit, c_in):
    """first_pass() on fixed unit values, with a path whose coupling divider is c1 against c_in."""
    values = {"L0": 738.5, "L1": 1199.1, "L0_c": 1.2e-15, "L1_c": 1.8e-15, "SW": 6500.0, "MSW": 400.0, "C1": unit,
              "RB": 1e5}

    def path_at(lookup, design, corner, t, values):
        c1 = design.c1_units * values["C1"]
        return Path1(follower=0.9, mirror=2, source_r=100.0, divider=c1 / (c1 + c_in), g_out=1e-6, c_out=2.5e-12,
                     i8=20e-6, i12=23e-6, margins={}, vs=0.2, i1=10e-6)

    def size_devices(lookup, design, t, measured):
        return {name: with_unit(found, design.unit_l, found) for name, found in measured.items()}

    monkeypatch.setattr("pinsize.first_pass.measure", lambda corners, *args: {c.name: values for c in corners})
    monkeypatch.setattr("pinsize.first_pass.reference_ratios", lambda *args: {})
    monkeypatch.setattr("pinsize.first_pass.size_devices", size_devices)
    monkeypatch.setattr("pinsize.first_pass.path_at", path_at)
    monkeypatch.setattr("pinsize.first_pass.worst_swing", lambda *args: ("tt", 1.0))
    return first_pass(read_datasheet(ROOT / "cace" / "pga.yaml"), None, "unused")[0]


# the noise binds at 5 units, then the divider at 7; each goes up to an even count, and never under 4
@pytest.mark.parametrize("unit, c_in, units", [(0.4e-12, 20e-15, 6), (0.4e-12, 130e-15, 8), (1.0e-12, 20e-15, 4)])
def test_coupling_units_from_the_divider_and_the_bias_noise(monkeypatch, unit, c_in, units):
    t = targets(read_datasheet(ROOT / "cace" / "pga.yaml"))
    design = stubbed_pass(monkeypatch, unit, c_in)
    temperature = t.typical.temp + zero_Celsius
    corner = t.f_low * HIGHPASS_FRACTION
    omega = 2 * math.pi * t.f_signal

    def gate_noise(c1):
        # RB sets the high-pass corner with C1, and its thermal noise reaches the gate through C1 to the input
        rb = 1 / (2 * math.pi * corner * c1)
        return math.sqrt(4 * Boltzmann * temperature * rb) / abs(1 + 1j * omega * rb * c1)

    least = next(n for n in count(1) if db(n * unit / (n * unit + c_in)) >= -DIVIDER_LOSS_DB
                 and gate_noise(n * unit) <= BIAS_NOISE)
    assert design.c1_units == max(4, least + least % 2) == units


# PICKS AND CHECKS
def swing_figures(swings):
    return [CornerFigures(corner, {}, 0.0, 0.0, {}, {}, 0.2, devices) for corner, devices in swings.items()]


@pytest.mark.parametrize("step, passes", [(-1e-4, False), (1e-4, True)])
def test_swing_rule_just_either_side(step, passes):
    figures = swing_figures({"tt": {"M6": 0.08, "M8": 0.3}, "ss_cold_low": {"M6": SWING_MARGIN + step, "M8": 0.3}})
    if passes:
        check_swing(figures)
    else:
        with pytest.raises(FirstPassError, match="M6 keeps .* at ss_cold_low"):
            check_swing(figures)


def hand_figures(corner, margin=0.1, trim=2.0, code7=19.0, code0=3.0):
    gains = {code: code0 + (code7 - code0) * code / 7 for code in CODES}
    return CornerFigures(corner, gains, 6.0, trim, {"M1": 0.2, "M6": margin}, {}, 0.2, {"M6": 0.08})


def judge(passes, words, **change):
    """check() on tt and the headroom corner, the latter with change."""
    t = targets(read_datasheet(ROOT / "cace" / "pga.yaml"))
    figures = [hand_figures("tt"), hand_figures(t.headroom.name, **change)]
    if passes:
        check(None, t, figures)
    else:
        with pytest.raises(FirstPassError, match=words):
            check(None, t, figures)


@pytest.mark.parametrize("step, passes", [(-1e-4, False), (1e-4, True)])
def test_saturation_margin_just_either_side(step, passes):
    judge(passes, "M6 keeps 49.9 mV .* at ss_cold_low", margin=SATURATION_MARGIN + step)


@pytest.mark.parametrize("step, passes", [(-0.01, False), (0.01, True)])
def test_trim_just_either_side(step, passes):
    judge(passes, "M14 sinks 0.99 uA at ss_cold_low", trim=TRIM_MINIMUM * 1e6 + step)


@pytest.mark.parametrize("step, passes", [(-0.01, False), (0.01, True)])
def test_code_7_gain_just_either_side(step, passes):
    judge(passes, "code 7 reaches only 17.99 dB at ss_cold_low", code7=GAIN_LIMITS[0] + step)


@pytest.mark.parametrize("step, passes", [(0.01, False), (-0.01, True)])
def test_code_0_gain_just_either_side(step, passes):
    judge(passes, "code 0 reaches 4.01 dB at ss_cold_low", code0=GAIN_LIMITS[1] + step)


def test_least_swing_in_both_orders():
    one = {"tt": {"M6": 0.05, "M2": 0.03}, "fs_hot_low": {"M6": 0.04, "M2": 0.09}}
    other = {"fs_hot_low": {"M2": 0.09, "M6": 0.04}, "tt": {"M2": 0.03, "M6": 0.05}}
    assert least_swing(swing_figures(one)) == (("tt", "M2"), 0.03)
    assert least_swing(swing_figures(other)) == (("tt", "M2"), 0.03)


def test_worst_in_both_orders():
    assert worst({"tt": 20.2, "fs_hot_low": 19.6}) == ("fs_hot_low", 19.6)
    assert worst({"fs_hot_low": 19.6, "tt": 20.2}) == ("fs_hot_low", 19.6)
    assert worst({"a": 3.0, "b": 1.0}, key=lambda v: -v) == ("a", 3.0)
    assert worst({"b": 1.0, "a": 3.0}, key=lambda v: -v) == ("a", 3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(FirstPassError):
        worst({})


def msw_values():
    return {f"MSW{i}": 1000.0 + 400.0 * i for i in range(len(MSW_SOURCES))}


def test_switch_between_its_measured_sources():
    values = msw_values()
    assert switch_at(values, MSW_SOURCES[2]) == pytest.approx(values["MSW2"])
    halfway = (MSW_SOURCES[2] + MSW_SOURCES[3]) / 2
    assert switch_at(values, halfway) == pytest.approx(1 / (0.5 / values["MSW2"] + 0.5 / values["MSW3"]))
    assert switch_at(values, MSW_SOURCES[-1]) == pytest.approx(values[f"MSW{len(MSW_SOURCES) - 1}"])


@pytest.mark.parametrize("source", [MSW_SOURCES[0] - 1e-3, MSW_SOURCES[-1] + 1e-3])
def test_switch_outside_its_measured_sources_fails(source):
    with pytest.raises(FirstPassError, match="outside"):
        switch_at(msw_values(), source)


def test_unit_length_law():
    values = {"L0": 738.5, "L1": 1200.0, "L0_c": 1.2e-15, "L1_c": 2.0e-15}
    assert with_unit(values, 3.0)["RU"] == pytest.approx(969.25)
    assert with_unit(values, 3.0)["RU_c"] == pytest.approx(1.6e-15)
    assert length_for(values, 969.25) == pytest.approx(3.0)


def test_gain_of_an_ideal_path():
    # k RLd / Rs with no losses: 2 x 30 units over 4 units is 23.52 dB
    design = Design(fixed=15, pairs=[35, 27, 21, 16], inner=10,
                    fingers={"MSW": 1, **{f"SW{i}": 1 for i in range(4)}})
    path = Path1(follower=1, mirror=2, source_r=0, divider=1, g_out=0, c_out=1e-30, i8=0, i12=0, margins={},
                 vs=0.2, i1=1e-5)
    values = {"RU": 1000.0, "MSW": 1e-6, "SW": 1e-6}
    assert db(gain(design, path, values, 7, 2e6)) == pytest.approx(20 * math.log10(15), abs=1e-3)


def test_datasheet_without_the_output_level(tmp_path):
    text = (ROOT / "cace" / "pga.yaml").read_text()
    start = text.index("  vout_pk:")
    end = text.index("\nparameters:")
    garbled = tmp_path / "pga.yaml"
    garbled.write_text(text[:start] + text[end + 1:])
    with pytest.raises(FirstPassError, match="vout_pk"):
        targets(read_datasheet(garbled))


# THE COMMAND
def run_size(tmp_path, *words):
    from pinsize.cli import main
    out = tmp_path / "sizing.toml"
    return main(["size", *words, "--out", str(out), "--runs", str(tmp_path / "runs")]), out


@pytest.mark.parametrize("text", [None, "name: pga\nparameters: [unclosed\n"])
def test_missing_or_garbled_datasheet_writes_nothing(tmp_path, capsys, text):
    sheet = tmp_path / "pga.yaml"
    if text is not None:
        sheet.write_text(text)
    status, out = run_size(tmp_path, "--first-pass", "--datasheet", str(sheet))
    assert status == 2 and not out.exists()
    assert "pga.yaml" in capsys.readouterr().err


def test_size_without_first_pass_is_refused(tmp_path):
    status, out = run_size(tmp_path)
    assert status == 2 and not out.exists()
