import re
from pathlib import Path

import numpy as np
import pytest

from pinsize import thd
from pinsize.spice import run_deck
from pinsize.thd import CODES, ThdError, analyse, condition, harmonics, read_waveform, thd_pct, tone

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY, LEVEL = tone(ROOT / "cace" / "pga.yaml")


def waveform(fundamental=LEVEL, harmonic=None, periods=2, points=200, start=1e-6, drift=0.0):
    """Time and value of a tone over whole periods, both ends sampled; HARMONIC maps h to % of the fundamental."""
    time = start + np.arange(periods * points + 1) / (points * FREQUENCY)
    phase = 2 * np.pi * FREQUENCY * time
    value = fundamental * np.sin(phase) + drift * np.exp(-(time - start) / 1.6e-6)
    for h, pct in (harmonic or {}).items():
        value += fundamental * pct / 100 * np.sin(h * phase + 0.3 * h)
    return time, value


def write(path, time, value, header="time vd"):
    lines = [f" {header}"] + [f" {t:.8e} {v:.8e} " for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(folder, **codes):
    """A run folder with one waveform per code; codes maps 'codeN' to waveform() arguments."""
    for code in CODES:
        write(folder / thd.WAVEFORM.format(code=code), *waveform(**codes.get(f"code{code}", {})))
    return folder


def distortion(time, value):
    return thd_pct(harmonics(time, value, FREQUENCY))


# THD
@pytest.mark.parametrize("pct,below", [(0.99, True), (1.01, False)])
def test_second_harmonic_just_either_side_of_one_percent(pct, below):
    result = distortion(*waveform(harmonic={2: pct}))
    assert result == pytest.approx(pct, rel=1e-6)
    assert (result < 1) == below


def test_third_and_second_harmonics_add_as_powers():
    assert distortion(*waveform(harmonic={2: 0.3, 3: 0.4})) == pytest.approx(0.5, rel=1e-6)


def test_tenth_harmonic_counts_and_eleventh_does_not():
    assert distortion(*waveform(harmonic={10: 0.2})) == pytest.approx(0.2, rel=1e-6)
    assert distortion(*waveform(harmonic={11: 0.2})) == pytest.approx(0.0, abs=1e-9)


def test_fundamental_is_the_peak_amplitude():
    assert harmonics(*waveform(fundamental=LEVEL * 0.9), FREQUENCY)[0] == pytest.approx(LEVEL * 0.9, rel=1e-9)


def test_a_slow_drift_stays_out_of_the_harmonics():
    assert distortion(*waveform(harmonic={2: 0.02}, drift=LEVEL * 0.001)) == pytest.approx(0.02, rel=0.02)


# LEVEL
@pytest.mark.parametrize("error,at_level", [(0.019, True), (-0.019, True), (0.021, False), (-0.021, False),
                                            (0.03, False), (-0.03, False)])
def test_fundamental_within_two_percent_of_the_level(tmp_path, error, at_level):
    figures, misses = analyse(run_folder(tmp_path, code4={"fundamental": LEVEL * (1 + error)}), FREQUENCY, LEVEL)
    assert figures["fund_v_code4"] == pytest.approx(LEVEL * (1 + error), rel=1e-9)
    assert ("thd_pct" in figures) == at_level
    assert ("thd_pct_code4" in figures) == at_level
    assert len(misses) == (0 if at_level else 1)


def test_a_miss_names_its_code(tmp_path):
    _, misses = analyse(run_folder(tmp_path, code0={"fundamental": LEVEL * 0.97}), FREQUENCY, LEVEL)
    assert misses and misses[0].startswith("code 0:")


# WORST OF THE CODES
@pytest.mark.parametrize("high,low", [(7, 0), (0, 7)])
def test_worst_code_picks_in_both_orders(tmp_path, high, low):
    codes = {f"code{high}": {"harmonic": {3: 0.8}}, f"code{low}": {"harmonic": {3: 0.1}},
             "code4": {"harmonic": {3: 0.4}}}
    figures, misses = analyse(run_folder(tmp_path, **codes), FREQUENCY, LEVEL)
    assert not misses
    assert figures["thd_pct"] == pytest.approx(0.8, rel=1e-6)
    assert figures[f"thd_pct_code{low}"] == pytest.approx(0.1, rel=1e-6)


# BROKEN WAVEFORMS
def test_missing_waveform_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / thd.WAVEFORM.format(code=4)).unlink()
    with pytest.raises(ThdError, match="cannot read the waveform"):
        analyse(tmp_path, FREQUENCY, LEVEL)


@pytest.mark.parametrize("garble,words", [
    (lambda text: "", "first line must name"),
    (lambda text: text.replace(" time vd", " time v(outp)", 1), "first line must name"),
    (lambda text: text.replace("e-06 ", "e-06x ", 1), "not a pair of numbers"),
    (lambda text: text.replace(" \n", " 1.0\n", 3), "3 columns"),
    (lambda text: "\n".join(text.splitlines()[:150]) + "\n", "periods"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "too few"),
    (lambda text: re.sub(r"(\n \S+) \S+", r"\1 nan", text, count=1), "finite"),
])
def test_garbled_waveform_fails(tmp_path, garble, words):
    path = write(tmp_path / "wave.txt", *waveform())
    path.write_text(garble(path.read_text()))
    with pytest.raises(ThdError, match=words):
        harmonics(*read_waveform(path), FREQUENCY)


def test_uneven_time_grid_fails():
    time, value = waveform()
    time[100] += 0.3 * (time[1] - time[0])
    with pytest.raises(ThdError, match="uniform"):
        harmonics(time, value, FREQUENCY)


@pytest.mark.parametrize("spread, uniform", [(0.5e-3, True), (1.5e-3, False)])
def test_time_step_spread_either_side_of_the_limit(spread, uniform):
    time, value = waveform()
    time[100] += spread * (time[1] - time[0])
    if uniform:
        harmonics(time, value, FREQUENCY)
    else:
        with pytest.raises(ThdError, match="uniform"):
            harmonics(time, value, FREQUENCY)


def test_window_short_of_whole_periods_fails():
    points = 200
    time, value = waveform(periods=3, points=points)
    cut = points // 5
    with pytest.raises(ThdError, match="2.8000 periods"):
        harmonics(time[:-cut], value[:-cut], FREQUENCY)


@pytest.mark.parametrize("periods,points,words", [(1, 200, "at least 2"), (2, 20, "too few")])
def test_short_or_coarse_window_fails(periods, points, words):
    with pytest.raises(ThdError, match=words):
        harmonics(*waveform(periods=periods, points=points), FREQUENCY)


# DATASHEET
def test_conditions_are_read_in_their_units():
    assert condition({"f": {"typical": 2, "unit": "MHz"}}, "f", "Hz", "sheet") == pytest.approx(2e6)
    assert condition({"v": {"typical": 150, "unit": "mV"}}, "v", "V", "sheet") == pytest.approx(0.15)


@pytest.mark.parametrize("conditions,words", [
    ({}, "no typical default condition"),
    ({"v": {"typical": 1}}, "no typical default condition"),
    ({"v": {"typical": 1, "unit": "MHz"}}, "not a unit of V"),
    ({"v": {"typical": "x", "unit": "V"}}, "not a number"),
    ({"v": {"typical": 0, "unit": "V"}}, "positive"),
])
def test_bad_condition_fails(conditions, words):
    with pytest.raises(ThdError, match=words):
        condition(conditions, "v", "V", "sheet")


def test_missing_datasheet_fails(tmp_path):
    with pytest.raises(ThdError):
        tone(tmp_path / "nokit.yaml")


# POST
def test_post_prints_the_worst(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, code4={"harmonic": {2: 0.5}})))
    assert thd.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_pct"]) == pytest.approx(0.5, rel=1e-5)
    assert sorted(printed) == sorted([f"{name}_code{code}" for code in CODES for name in ("fund_v", "thd_pct")]
                                     + ["thd_pct"])


def test_post_fails_without_the_worst_when_a_code_misses_the_level(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, code7={"fundamental": LEVEL * 1.03})))
    assert thd.main([]) == 1
    captured = capsys.readouterr()
    assert "thd_pct =" not in captured.out
    assert "fund_v_code7 =" in captured.out
    assert "code 7" in captured.err


def test_post_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert thd.main([]) == 1


# AGAINST NGSPICE
def test_agrees_with_ngspice_fourier(tmp_path):
    deck = f"""* a tone with a second and a third harmonic
b1 x 0 v = {LEVEL} * (sin(2*pi*{FREQUENCY}*time) + 0.006 * sin(4*pi*{FREQUENCY}*time + 0.5)
+ + 0.008 * sin(6*pi*{FREQUENCY}*time + 1))
r1 x 0 1k
.control
set nfreqs = 11
tran {0.0025 / FREQUENCY} {4 / FREQUENCY} {2 / FREQUENCY} {0.0025 / FREQUENCY}
fourier {FREQUENCY} v(x)
linearize
let vd = v(x)
set wr_singlescale
set wr_vecnames
wrdata tone.txt vd
.endc
.end
"""
    run_deck(deck, tmp_path, "tone")
    spice = float(re.search(r"THD:\s*(\S+)\s*%", (tmp_path / "tone.out").read_text()).group(1))
    ours = distortion(*read_waveform(tmp_path / "tone.txt"))
    assert spice == pytest.approx(1.0, rel=0.02)
    assert ours == pytest.approx(spice, rel=0.05)
