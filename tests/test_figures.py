import re
import subprocess
import sys
from pathlib import Path

import pytest

from pinsize.figures import (CODES, REJECTION_TEMP, FiguresError, amp, mc, monotonic, read_gain_table, rejection_run,
                             run_place, typical_gains, windows, write_gain_table)

ROOT = Path(__file__).resolve().parents[1]
GAINS = {7: 20.0, 6: 17.5, 5: 15.0, 4: 12.5, 3: 10.0, 2: 7.5, 1: 5.0, 0: 2.5}


def log(**columns):
    """A deck log with NAME_codeN lines; each column maps code to value, or is one value for every code."""
    lines = ["Circuit: * amp", "No. of Data Rows : 1"]
    for code in CODES:
        for name, values in columns.items():
            value = values[code] if isinstance(values, dict) else values
            lines.append(f"{name}_code{code} = {value}")
    return "\n".join(lines) + "\n"


def amp_log(**changes):
    columns = {"gain_db": GAINS, "idd_ua": 99.0, "vocm_mv": -3.5, "cm_to_cm_db": 30.0, "supply_to_cm_db": 20.0}
    columns.update(changes)
    return log(**columns)


def with_code(values, code, value):
    values = dict(values) if isinstance(values, dict) else {c: values for c in CODES}
    values[code] = value
    return values


# AMP
def test_amp_figures():
    figures = amp(amp_log())
    assert figures == {"gain_max_db": 20.0, "gain_min_db": 2.5, "monotonic": 1, "idd_ua": 99.0,
                       "vocm_err_mv": 3.5, "cm_to_cm_db": 30.0, "supply_to_cm_db": 20.0}


@pytest.mark.parametrize("first,second", [(0, 7), (7, 0)])
def test_worst_code_picks_in_both_orders(first, second):
    figures = amp(amp_log(idd_ua=with_code(with_code(99.0, first, 120.0), second, 80.0),
                          vocm_mv=with_code(with_code(1.0, first, -30.0), second, 20.0),
                          cm_to_cm_db=with_code(with_code(30.0, first, 12.0), second, 45.0),
                          supply_to_cm_db=with_code(with_code(20.0, first, 41.0), second, 6.0)))
    assert figures["idd_ua"] == 120.0
    assert figures["vocm_err_mv"] == 30.0
    assert figures["cm_to_cm_db"] == 12.0
    assert figures["supply_to_cm_db"] == 6.0


def test_gain_max_and_min_are_the_extremes_whatever_the_code():
    gains = with_code(with_code(GAINS, 6, 21.0), 1, 1.0)
    figures = amp(amp_log(gain_db=gains))
    assert (figures["gain_max_db"], figures["gain_min_db"], figures["monotonic"]) == (21.0, 1.0, 0)


@pytest.mark.parametrize("gain3,expected", [(12.499, 1), (12.5, 0), (12.501, 0)])
def test_monotonic_just_either_side_of_codes_4_and_3(gain3, expected):
    assert monotonic(with_code(GAINS, 3, gain3)) == expected


@pytest.mark.parametrize("low,high", [(0, 1), (6, 7)])
def test_monotonic_fails_at_either_end(low, high):
    assert monotonic(with_code(GAINS, low, GAINS[high] + 0.01)) == 0


def test_negative_gain_is_kept():
    assert amp(amp_log(gain_db=with_code(GAINS, 0, -0.4)))["gain_min_db"] == -0.4


@pytest.mark.parametrize("text,words", [
    ("gain_db_code7 = 20\n", "no gain_db for codes 6, 5"),
    (amp_log().replace("gain_db_code3 = 10.0\n", ""), "no gain_db for code 3"),
    (amp_log().replace("supply_to_cm_db_code0 = 20.0", "supply_to_cm_db_code0 = nan"), "not a finite number"),
    (amp_log().replace("idd_ua_code5 = 99.0", "idd_ua_code5 = 9x9"), "not a number"),
    (amp_log().replace("cm_to_cm_db_code4 = 30.0", "cm_to_cm_db_code4 = 30.0.0"), "not a number"),
    (amp_log().replace("cm_to_cm_db_code6 = 30.0\n", ""), "no cm_to_cm_db for code 6"),
    (amp_log().replace("cm_to_cm_db", "cmrr_db"), "no cm_to_cm_db for codes 7, 6"),
    (amp_log() + "cm_to_cm_db_code2 = 3\n", "printed twice"),
    ("", "no gain_db"),
])
def test_missing_or_garbled_log_fails(text, words):
    with pytest.raises(FiguresError, match=words):
        amp(text)


# MC
CM_LEAKS = {code: gain - 60.0 for code, gain in GAINS.items()}           # CMRR 60 dB at every code
SUPPLY_LEAKS = {code: gain - 50.0 for code, gain in GAINS.items()}       # PSRR 50 dB at every code


def mc_log(gains=GAINS, vocm=-3.5, cm_leaks=CM_LEAKS, supply_leaks=SUPPLY_LEAKS):
    return log(gain_db=gains, vocm_mv=vocm, cm_to_dm_db=cm_leaks, supply_to_dm_db=supply_leaks)


@pytest.mark.parametrize("error,passed", [(0.999, 1), (-0.999, 1), (1.001, 0), (-1.001, 0)])
def test_mc_gain_window_just_either_side(error, passed):
    figures = mc(mc_log(with_code(GAINS, 6, GAINS[6] + error)), GAINS, 1.0, 50.0)
    assert figures["pass"] == passed
    assert figures["gain_err_db"] == pytest.approx(abs(error))


@pytest.mark.parametrize("error,passed", [(49.9, 1), (-49.9, 1), (50.1, 0), (-50.1, 0)])
def test_mc_common_mode_window_just_either_side(error, passed):
    figures = mc(mc_log(vocm=with_code(1.0, 2, error)), GAINS, 1.0, 50.0)
    assert (figures["pass"], figures["vocm_err_mv"]) == (passed, abs(error))


@pytest.mark.parametrize("first,second", [(7, 0), (0, 7)])
def test_mc_worst_gain_error_in_both_orders(first, second):
    gains = with_code(with_code(GAINS, first, GAINS[first] - 0.6), second, GAINS[second] + 0.2)
    assert mc(mc_log(gains), GAINS, 1.0, 50.0)["gain_err_db"] == pytest.approx(0.6)


def test_mc_compares_each_code_with_its_own_typical_gain():
    # code 6 landing on code 7's gain, as an opened b0 unit does, fails by 2.5 dB
    figures = mc(mc_log(with_code(GAINS, 6, GAINS[7])), GAINS, 1.0, 50.0)
    assert (figures["pass"], figures["gain_err_db"]) == (0, 2.5)


def test_mc_rejection_figures():
    # the leaks grow with the gain, so pairing the lowest gain with the highest leak would give 42.5 dB
    figures = mc(mc_log(), GAINS, 1.0, 50.0)
    assert figures == {"pass": 1, "gain_err_db": 0.0, "vocm_err_mv": 3.5,
                       "cmrr_db": pytest.approx(60.0), "psrr_db": pytest.approx(50.0)}


@pytest.mark.parametrize("first,second", [(7, 0), (0, 7)])
def test_mc_worst_rejection_in_both_orders(first, second):
    cm_leaks = with_code(with_code(CM_LEAKS, first, GAINS[first] - 41.5), second, GAINS[second] - 44.0)
    supply_leaks = with_code(with_code(SUPPLY_LEAKS, first, GAINS[first] - 47.0), second, GAINS[second] - 38.5)
    figures = mc(mc_log(cm_leaks=cm_leaks, supply_leaks=supply_leaks), GAINS, 1.0, 50.0)
    assert figures["cmrr_db"] == pytest.approx(41.5)
    assert figures["psrr_db"] == pytest.approx(38.5)


def test_mc_without_rejections_reads_no_leaks():
    figures = mc(log(gain_db=GAINS, vocm_mv=-3.5), GAINS, 1.0, 50.0, rejections=False)
    assert figures == {"pass": 1, "gain_err_db": 0.0, "vocm_err_mv": 3.5}


def test_mc_with_rejections_needs_the_leaks():
    with pytest.raises(FiguresError, match="no cm_to_dm_db for codes 7, 6"):
        mc(log(gain_db=GAINS, vocm_mv=-3.5), GAINS, 1.0, 50.0)


def test_mc_rejection_does_not_change_pass():
    figures = mc(mc_log(cm_leaks={code: GAINS[code] - 5.0 for code in CODES}), GAINS, 1.0, 50.0)
    assert (figures["pass"], figures["cmrr_db"]) == (1, pytest.approx(5.0))


@pytest.mark.parametrize("text,words", [
    (mc_log().replace(f"cm_to_dm_db_code4 = {CM_LEAKS[4]}\n", ""), "no cm_to_dm_db for code 4"),
    (mc_log().replace(f"supply_to_dm_db_code0 = {SUPPLY_LEAKS[0]}\n", ""), "no supply_to_dm_db for code 0"),
    (log(gain_db=GAINS, vocm_mv=-3.5), "no cm_to_dm_db for codes 7, 6"),
    (mc_log().replace(f"cm_to_dm_db_code7 = {CM_LEAKS[7]}", "cm_to_dm_db_code7 = -40.0.0"), "not a number"),
    (mc_log().replace(f"supply_to_dm_db_code3 = {SUPPLY_LEAKS[3]}", "supply_to_dm_db_code3 = -inf"),
     "not a finite number"),
    (mc_log() + "cm_to_dm_db_code1 = -55\n", "printed twice"),
])
def test_mc_missing_or_garbled_rejection_fails(text, words):
    with pytest.raises(FiguresError, match=words):
        mc(text, GAINS, 1.0, 50.0)


# GAIN TABLE
HEADER = "corner,vdd," + ",".join(f"code{code}" for code in CODES)
HOT = {code: gain - 0.3 for code, gain in GAINS.items()}
CI_CORNERS = ("tt", "ss_hot_low", "fs_hot_low")


def write_table(tmp_path, text):
    path = tmp_path / "gains.csv"
    path.write_text(text)
    return path


def row(corner, gains, vdd="1.08"):
    return ",".join([corner, vdd] + [str(gains[code]) for code in CODES])


def table_text(rows=None):
    rows = rows if rows is not None else [row("tt", GAINS), row("ss_hot_low", HOT)]
    return "# schematic level\n" + HEADER + "\n" + "\n".join(rows) + "\n"


def test_gain_table_round_trip(tmp_path):
    path = tmp_path / "out" / "gains.csv"
    write_gain_table([("tt", 1.08, mc_log()), ("ss_hot_low", 1.08, mc_log(HOT))], path,
                     ("nominal runs", "schematic level"))
    assert path.read_text().startswith(f"# nominal runs\n# schematic level\n{HEADER}\n"
                                       "tt,1.08,20.00,17.50,15.00,12.50,10.00,7.50,5.00,2.50\n")
    assert read_gain_table(path) == {("tt", 1.08): GAINS, ("ss_hot_low", 1.08): pytest.approx(HOT)}


@pytest.mark.parametrize("runs,words", [
    ([], "no amp run"),
    ([("tt", 1.08, mc_log()), ("tt", 1.08, mc_log(HOT))], "given twice"),
    ([("tt", 1.08, "gain_db_code7 = 20\n")], "no gain_db for codes 6"),
])
def test_gain_table_from_bad_runs_fails(tmp_path, runs, words):
    with pytest.raises(FiguresError, match=words):
        write_gain_table(runs, tmp_path / "gains.csv", ("nominal runs",))


def test_committed_gain_table_holds_the_corners_of_the_mc_row():
    table = read_gain_table(ROOT / "doc" / "pga_gain_table.csv")
    for corner in CI_CORNERS:
        assert sorted(typical_gains(table, corner, 1.08)) == sorted(CODES)
    assert "Extracted level" in (ROOT / "doc" / "pga_gain_table.csv").read_text()


@pytest.mark.parametrize("order", [("tt", "ss_hot_low"), ("ss_hot_low", "tt")])
def test_typical_gains_are_the_run_corners_own_in_either_order(tmp_path, order):
    rows = {"tt": row("tt", GAINS), "ss_hot_low": row("ss_hot_low", HOT)}
    table = read_gain_table(write_table(tmp_path, table_text([rows[name] for name in order])))
    assert typical_gains(table, "tt", 1.08) == GAINS
    assert typical_gains(table, "ss_hot_low", 1.08) == pytest.approx(HOT)


@pytest.mark.parametrize("corner,vdd", [("fs_hot_low", 1.08), ("tt", 1.2), ("tt", 1.079)])
def test_a_corner_or_supply_not_in_the_table_fails(tmp_path, corner, vdd):
    table = read_gain_table(write_table(tmp_path, table_text()))
    with pytest.raises(FiguresError, match="no row for"):
        typical_gains(table, corner, vdd)


@pytest.mark.parametrize("text,words", [
    (table_text().replace(HEADER, "code,gain_db"), "first row"),
    (table_text().replace(HEADER, HEADER.replace("code0", "code8")), "first row"),
    (table_text([row("tt", GAINS), row("tt", HOT)]), "listed twice"),
    (table_text([row("", GAINS)]), "unnamed"),
    (table_text([row("tt", GAINS)[:-len(",2.5")]]), "must hold"),
    (table_text([row("tt", GAINS) + ",1.0"]), "must hold"),
    (table_text([row("tt", with_code(GAINS, 0, "two"))]), "not a number"),
    (table_text([row("tt", GAINS, vdd="low")]), "not a number"),
    (table_text([]), "no corner"),
    ("", "first row"),
])
def test_garbled_gain_table_fails(tmp_path, text, words):
    with pytest.raises(FiguresError, match=words):
        read_gain_table(write_table(tmp_path, text))


def test_missing_gain_table_fails(tmp_path):
    with pytest.raises(FiguresError, match="cannot read the gain table"):
        read_gain_table(tmp_path / "absent.csv")


PLACE = {"SIGNOFF_CORNER": "ss_hot_low", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "85"}


@pytest.mark.parametrize("missing", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_run_place_needs_corner_supply_and_temperature(missing):
    with pytest.raises(FiguresError, match="SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP"):
        run_place({k: v for k, v in PLACE.items() if k != missing})


@pytest.mark.parametrize("name", ["SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_run_place_with_a_garbled_number_fails(name):
    with pytest.raises(FiguresError, match="not a number"):
        run_place({**PLACE, name: "1.08 V"})


def test_run_place_reads_corner_supply_and_temperature():
    assert run_place(PLACE) == ("ss_hot_low", 1.08, 85.0)


@pytest.mark.parametrize("temp,wanted", [(27.0, True), (26.6, True), (27.4, True), (26.4, False), (27.6, False),
                                         (0.0, False), (85.0, False)])
def test_rejection_runs_just_either_side_of_27_c(temp, wanted):
    assert rejection_run(temp) is wanted


def test_rejection_rows_are_judged_where_the_deck_runs_them():
    # the deck runs the common-mode and supply inputs at 27 C only; the locked cmrr and psrr rows must lie there
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "pga.limits.toml").read_text())
    temps = {c["name"]: c["temp"] for c in limits["corner"]}
    rows = [spec for spec in limits["spec"] if spec["figure"] in ("mc.cmrr_db", "mc.psrr_db")]
    assert len(rows) == 2
    for spec in rows:
        assert all(temps[name] == REJECTION_TEMP for name in spec["corners"])
    assert [name for name, temp in temps.items() if temp == REJECTION_TEMP] == ["tt"]
    deck = (ROOT / "benches" / "mc" / "mc.sp").read_text()
    assert "let typical_temp = abs(@cop[temp] - 27) lt 0.5" in deck


def test_windows_come_from_the_datasheet():
    assert windows(ROOT / "cace" / "pga.yaml") == (1.0, 50.0)


def test_windows_of_a_missing_datasheet_fail(tmp_path):
    with pytest.raises(FiguresError):
        windows(tmp_path / "absent.yaml")


# THE COMMAND, AS THE BENCH'S POST RUNS IT
def post(bench, folder, cwd=ROOT, corner="tt", vdd="1.08", temp="27", table=None):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)}
    if table is not None:
        env["PINSIZE_GAIN_TABLE"] = str(table)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if corner is not None:
        env.update(SIGNOFF_CORNER=corner, SIGNOFF_VDD=vdd, SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, "-m", "pinsize.figures", bench], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=120)


def test_post_prints_the_amp_figures(tmp_path):
    (tmp_path / "run.log").write_text(amp_log())
    result = post("amp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "gain_min_db = 2.5\n" in result.stdout and "monotonic = 1\n" in result.stdout


def test_post_without_a_run_log_fails(tmp_path):
    result = post("amp", tmp_path)
    assert result.returncode == 1 and "cannot read" in result.stderr and result.stdout == ""
    result = post("amp", None)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


def test_mc_post_without_the_gain_table_fails(tmp_path):
    # run from a folder that holds the log and the datasheet but no doc/pga_gain_table.csv
    (tmp_path / "cace").mkdir()
    (tmp_path / "cace" / "pga.yaml").write_text((ROOT / "cace" / "pga.yaml").read_text())
    (tmp_path / "run.log").write_text(mc_log())
    result = post("mc", tmp_path, cwd=tmp_path)
    assert result.returncode == 1 and "gain table" in result.stderr and "pass" not in result.stdout


def test_mc_post_with_a_garbled_gain_table_fails(tmp_path):
    (tmp_path / "cace").mkdir()
    (tmp_path / "cace" / "pga.yaml").write_text((ROOT / "cace" / "pga.yaml").read_text())
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "pga_gain_table.csv").write_text(HEADER + "\ntt,1.08,twenty\n")
    (tmp_path / "run.log").write_text(mc_log())
    result = post("mc", tmp_path, cwd=tmp_path)
    assert result.returncode == 1 and "pass" not in result.stdout


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_mc_post_passes_on_the_committed_table(tmp_path, corner):
    table = typical_gains(read_gain_table(ROOT / "doc" / "pga_gain_table.csv"), corner, 1.08)
    cm_leaks = {code: gain - 60.0 for code, gain in table.items()}
    supply_leaks = {code: gain - 50.0 for code, gain in table.items()}
    (tmp_path / "run.log").write_text(mc_log(table, cm_leaks=cm_leaks, supply_leaks=supply_leaks))
    typical_temp = corner == "tt"
    result = post("mc", tmp_path, corner=corner, temp="27" if typical_temp else "85")
    assert result.returncode == 0, result.stderr
    assert "pass = 1\n" in result.stdout
    assert ("cmrr_db = 60\n" in result.stdout and "psrr_db = 50\n" in result.stdout) is typical_temp


def test_mc_post_judges_a_sample_by_its_own_corner(tmp_path):
    # one sample 1.2 dB above the tt row at every code: it fails at tt and passes at a corner whose row is
    # 1.2 dB higher, in a folder holding such a table
    (tmp_path / "cace").mkdir()
    (tmp_path / "cace" / "pga.yaml").write_text((ROOT / "cace" / "pga.yaml").read_text())
    (tmp_path / "doc").mkdir()
    higher = {code: gain + 1.2 for code, gain in GAINS.items()}
    (tmp_path / "doc" / "pga_gain_table.csv").write_text(table_text([row("tt", GAINS), row("ss_hot_low", higher)]))
    (tmp_path / "run.log").write_text(mc_log(higher))
    assert "pass = 0\n" in post("mc", tmp_path, cwd=tmp_path, corner="tt").stdout
    assert "pass = 1\n" in post("mc", tmp_path, cwd=tmp_path, corner="ss_hot_low", temp="85").stdout
    result = post("mc", tmp_path, cwd=tmp_path, corner="nokit_corner")
    assert result.returncode == 1 and "no row for nokit_corner" in result.stderr and "pass" not in result.stdout


def test_mc_post_at_85_c_gives_no_rejections(tmp_path):
    table = typical_gains(read_gain_table(ROOT / "doc" / "pga_gain_table.csv"), "ss_hot_low", 1.08)
    (tmp_path / "run.log").write_text(log(gain_db=table, vocm_mv=-3.5))
    result = post("mc", tmp_path, corner="ss_hot_low", temp="85")
    assert result.returncode == 0, result.stderr
    assert "pass = 1\n" in result.stdout and "cmrr_db" not in result.stdout and "psrr_db" not in result.stdout


def test_mc_post_at_27_c_without_the_leak_runs_fails(tmp_path):
    table = typical_gains(read_gain_table(ROOT / "doc" / "pga_gain_table.csv"), "tt", 1.08)
    (tmp_path / "run.log").write_text(log(gain_db=table, vocm_mv=-3.5))
    result = post("mc", tmp_path, corner="tt", temp="27")
    assert result.returncode == 1 and "no cm_to_dm_db" in result.stderr and "pass" not in result.stdout


def test_mc_post_reads_the_table_the_variable_names(tmp_path):
    # the study of make mc-corners names a table of more corners; a corner only it holds then passes
    hot = {code: gain - 0.3 for code, gain in GAINS.items()}
    table = write_table(tmp_path, table_text([row("tt", GAINS), row("sf_cold_low", hot)]))
    (tmp_path / "run.log").write_text(log(gain_db=hot, vocm_mv=-3.5))
    assert "pass = 1\n" in post("mc", tmp_path, corner="sf_cold_low", temp="0", table=table).stdout
    result = post("mc", tmp_path, corner="sf_cold_low", temp="0")
    assert result.returncode == 1 and "no row for sf_cold_low" in result.stderr
    result = post("mc", tmp_path, corner="sf_cold_low", temp="0", table=tmp_path / "absent.csv")
    assert result.returncode == 1 and "cannot read the gain table" in result.stderr


def test_mc_post_without_corner_fails(tmp_path):
    (tmp_path / "run.log").write_text(mc_log())
    result = post("mc", tmp_path, corner=None)
    assert result.returncode == 1 and "SIGNOFF_CORNER" in result.stderr and "pass" not in result.stdout


@pytest.mark.parametrize("bench,names", [
    ("amp", ("gain_db", "idd_ua", "vocm_mv", "cm_to_cm_db", "supply_to_cm_db")),
    ("mc", ("gain_db", "vocm_mv", "cm_to_dm_db", "supply_to_dm_db")),
])
def test_decks_print_what_the_post_reads(bench, names):
    deck = (ROOT / "benches" / bench / f"{bench}.sp").read_text()
    printed = set(re.findall(r"^\s*echo (\w+)_code\$code = ", deck, re.M))
    assert printed == set(names)


def test_unknown_bench_is_refused():
    assert post("noise", ROOT).returncode == 2


def test_cace_mc_template_carries_the_committed_gain_table():
    # benches/tb_mc.sch holds its own copy of the typical gains, codes 0 to 7
    line = next(line for line in (ROOT / "benches" / "tb_mc.sch").read_text().splitlines()
                if line.startswith("compose typical values"))
    copied = [float(value) for value in line.split()[3:]]
    table = typical_gains(read_gain_table(ROOT / "doc" / "pga_gain_table.csv"), "tt", 1.08)
    assert copied == [table[code] for code in range(8)]


# THE GAINS COMMAND
def gains_command(tmp_path, *runs):
    args = [sys.executable, "-m", "pinsize.cli", "gains", "--vdd", "1.08", "--out", str(tmp_path / "gains.csv")]
    for run in runs:
        args += ["--run", run]
    return subprocess.run(args, cwd=ROOT, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True, timeout=120)


def test_gains_command_writes_a_row_for_each_corner(tmp_path):
    (tmp_path / "tt.log").write_text(mc_log())
    (tmp_path / "hot.log").write_text(mc_log(HOT))
    result = gains_command(tmp_path, f"tt={tmp_path / 'tt.log'}", f"ss_hot_low={tmp_path / 'hot.log'}")
    assert result.returncode == 0, result.stderr
    table = read_gain_table(tmp_path / "gains.csv")
    assert typical_gains(table, "ss_hot_low", 1.08) == pytest.approx(HOT)


@pytest.mark.parametrize("run,words", [("tt", "CORNER=LOG"), ("tt=absent.log", "cannot read")])
def test_gains_command_refuses_a_bad_run(tmp_path, run, words):
    result = gains_command(tmp_path, run)
    assert result.returncode != 0 and words in result.stderr
    assert not (tmp_path / "gains.csv").exists()
