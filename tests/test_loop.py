import math
import re
from pathlib import Path

import numpy as np
import pytest

from pinsize import loop
from pinsize.loop import GATE_NET, LoopError, cut_loop, phase_margin, read_data
from pinsize.spice import kit_lib, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ("pga_gm", "pga_core", "pga_bias", "pga")  # in the order of signoff/pga.toml
INJECTION_DECK = ROOT / "benches" / "loop" / "gate_injection.sp"
AGREEMENT = 10.0  # deg, between the probe and the injection at the OTA input


def hierarchical():
    return "\n".join((ROOT / "design" / cell / f"{cell}.spice").read_text() for cell in CELLS)


def flat_case():
    return (CASES / "pga_flat.spice").read_text()


def device_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line and line[0].lower() in "xmrc" and not line.startswith(".")}


# CUT
def test_cut_of_the_design_netlists():
    cut = cut_loop(hierarchical())
    assert cut.cut == ["XCORE.XM14P", "XCORE.XM14N"]
    assert cut.kept == ["XBIAS.XMN5"]

    lines = device_lines(cut.text)
    assert lines["XCORE.XM14P"][1:3] == ["outp", GATE_NET]
    assert lines["XCORE.XM14N"][1:3] == ["outn", GATE_NET]
    assert lines["XBIAS.XMN5"][2] == "vfb"
    assert lines["XCORE.XGM.XM8P"][1:3] == ["outp", "XCORE.XGM.xp"]

    heads = [line for line in cut.text.splitlines() if line.lower().startswith(".subckt")]
    assert heads == [".subckt pga vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref"]
    assert not re.search(r"\s(pga_gm|pga_core|pga_bias)\s*$", cut.text, re.M)
    assert "Vloop_probe vfb_gate vfb dc 0 ac {av}" in cut.text
    assert "Iloop_probe 0 vfb dc 0 ac {ai}" in cut.text


def test_cut_keeps_every_leaf():
    text = hierarchical()
    kit_devices = re.findall(r"^X\S+ .* sky130_fd_pr__\S+", text, re.M)
    assert len(device_lines(cut_loop(text).text)) == len(kit_devices) > 300


def test_cut_of_a_flat_netlist():
    cut = cut_loop(flat_case())
    assert cut.cut == ["xcore_xm14p", "xcore_xm14p_2", "xcore_xm14n"]
    assert cut.kept == ["xbias_xmn5"]
    lines = device_lines(cut.text)
    assert lines["xcore_xm14p_2"][1:4] == ["vss", GATE_NET, "outp"]
    assert lines["xcore_xm14n"][:3] == ["xcore_xm14n", "outn", GATE_NET]
    assert lines["xbias_xmn5"][2] == "vfb"
    assert lines["C0"][1] == "vfb"


def test_missing_top_cell_fails():
    with pytest.raises(LoopError, match="no subcircuit pga"):
        cut_loop((ROOT / "design" / "pga_bias" / "pga_bias.spice").read_text())


def test_netlist_without_vfb_fails():
    with pytest.raises(LoopError, match="no net vfb"):
        cut_loop(re.sub(r"\bvfb\b", "vtrim", flat_case()))


def test_vfb_on_no_gate_fails():
    text = re.sub(r"^xcore_xm14.*\n(\+.*\n)?|^xbias_xmn5 .*\n", "", flat_case(), flags=re.M)
    assert "vfb" in text
    with pytest.raises(LoopError, match="drives no MOS gate"):
        cut_loop(text)


def test_vfb_on_no_output_device_fails():
    text = re.sub(r"^xcore_xm14.*\n(\+.*\n)?", "", flat_case(), flags=re.M)
    with pytest.raises(LoopError, match="no gate of a device with its drain on outp or outn"):
        cut_loop(text)


@pytest.mark.parametrize("line", [
    "xcore_xm14p outp vfb vss sky130_fd_pr__nfet_01v8 l=1 w=5",
    "xcore_xm14p outp vfb vss vss sky130_fd_pr__nfet_01v8 l=1 w 5",
    "xcore_xm14p outp vfb vss vss sky130_fd_pr__nfet_01v8 l=1 w=",
    "xcore_xm14p outp vfb vss vss sky130_fd_pr__nfet_01v8 l={1",
    "this line is no card",
])
def test_garbled_line_fails(line):
    text = flat_case().replace("C1 outp vss 3.1f", line)
    with pytest.raises(LoopError, match="line 16"):
        cut_loop(text)


def test_parameters_on_an_own_subcircuit_fail():
    text = hierarchical().replace("XGM gp gn outp outn vbp rsi vdd vss pga_gm",
                                  "XGM gp gn outp outn vbp rsi vdd vss pga_gm k=2")
    with pytest.raises(LoopError, match="passes parameters to pga_gm"):
        cut_loop(text)


# PHASE MARGIN
def two_pole(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


FREQUENCY = np.logspace(0, 9, 721)


def test_two_pole_margin():
    # fu sits at the second pole, 100 times the first, so PM = 180 - atan(100) - 45 = 45.573 deg
    gain = math.sqrt(2 * (1 + 100 ** 2))
    margin = phase_margin(FREQUENCY, two_pole(FREQUENCY, gain, 1e4, 1e6))
    assert margin.pm_deg == pytest.approx(45.573, abs=1.0)
    assert margin.fu_hz == pytest.approx(1e6, rel=0.02)
    assert margin.t0_db == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_two_pole_margin_on_a_sparse_sweep():
    gain, poles = 100, (1e4, 1e6)
    frequency = np.array([1, 1e5, 1e6, 1e7])

    # |T| = 1 is a quadratic in the square of the frequency
    a, b, c = 1 / (poles[0] * poles[1]) ** 2, 1 / poles[0] ** 2 + 1 / poles[1] ** 2, 1 - gain ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - sum(math.degrees(math.atan(fu / pole)) for pole in poles)

    # Linear dB and phase in log f between 100 kHz and 1 MHz put the crossing 6 % low and the margin 1.2 deg low
    margin = phase_margin(frequency, two_pole(frequency, gain, *poles))
    assert margin.pm_deg == pytest.approx(pm, abs=2.0)
    assert margin.fu_hz == pytest.approx(fu, rel=0.1)


def shaped(magnitude_db, phase_deg):
    """T whose dB and phase run through the given (frequency, value) points, linear in log frequency."""
    def curve(points):
        return np.interp(np.log10(FREQUENCY), [math.log10(f) for f, _ in points], [value for _f, value in points])

    return 10 ** (curve(magnitude_db) / 20) * np.exp(1j * np.radians(curve(phase_deg)))


MAGNITUDE = [(1, 20), (1e4, 20), (1e5, -10), (1e6, 10), (1e7, -30), (1e9, -60)]


@pytest.mark.parametrize("first, second", [(-150, -120), (-120, -150)])
def test_least_of_two_crossings(first, second):
    # Downward crossings at 10^4.667 and 10^6.25 Hz, each in a stretch of flat phase
    crossings = (10 ** (4 + 2 / 3), 10 ** 6.25)
    phase = [(1, 0), (1e4, first), (1e5, first), (1e6, second), (1e9, second)]
    margin = phase_margin(FREQUENCY, shaped(MAGNITUDE, phase))
    assert margin.pm_deg == pytest.approx(30, abs=0.5)
    assert margin.fu_hz == pytest.approx(crossings[0] if first == -150 else crossings[1], rel=0.02)


def test_no_crossing_fails():
    with pytest.raises(LoopError, match="never crosses unity"):
        phase_margin(FREQUENCY, shaped([(1, 20), (1e9, 0.1)], [(1, 0), (1e9, -170)]))
    with pytest.raises(LoopError, match="never crosses unity"):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.9, 1e4, 1e6))


def test_just_past_unity_crosses():
    peak = [(1, -3), (1e5, 0.1), (1e9, -60)]
    assert phase_margin(FREQUENCY, shaped(peak, [(1, 0), (1e9, -90)])).fu_hz > 1e5
    with pytest.raises(LoopError, match="never crosses unity"):
        phase_margin(FREQUENCY, shaped([(1, -3), (1e5, -0.1), (1e9, -60)], [(1, 0), (1e9, -90)]))


def test_swapped_sense_fails():
    with pytest.raises(LoopError, match="sense is swapped"):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY, 100, 1e4, 1e6))


@pytest.mark.parametrize("start, fails", [(-44, False), (-46, True), (44, False), (46, True)])
def test_low_frequency_phase_limit(start, fails):
    gain = shaped([(1, 20), (1e6, 0), (1e9, -60)], [(1, start), (1e9, -90)])
    if fails:
        with pytest.raises(LoopError, match="not near 0"):
            phase_margin(FREQUENCY, gain)
    else:
        assert phase_margin(FREQUENCY, gain).fu_hz == pytest.approx(1e6, rel=0.02)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:-1], two_pole(FREQUENCY, 100, 1e4, 1e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, two_pole(FREQUENCY, 100, 1e4, 1e6))),
    (FREQUENCY[::-1], two_pole(FREQUENCY, 100, 1e4, 1e6)),
    (FREQUENCY[:1], two_pole(FREQUENCY[:1], 100, 1e4, 1e6)),
])
def test_garbled_data_fails(frequency, gain):
    with pytest.raises(LoopError):
        phase_margin(frequency, gain)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "loop_code7.txt"
    path.write_text(" 1.0e+03 4.8 -0.01\n 1.1e+03 4.8\n")
    with pytest.raises(LoopError, match="expected rows"):
        read_data(path)
    path.write_text(" 1.0e+03 4.8 -0.01\n 1.1e+03 4.8 nine\n")
    with pytest.raises(LoopError):
        read_data(path)
    with pytest.raises(LoopError, match="no loop data"):
        read_data(tmp_path / "missing.txt")


# BENCH COMMAND
def bench_environment(monkeypatch, tmp_path, netlist, header=None):
    (tmp_path / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    if header is not None:
        (tmp_path / "header.spice").write_text(header)
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    else:
        monkeypatch.delenv("SIGNOFF_HEADER", raising=False)


def test_bench_without_header_fails(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, hierarchical())
    assert loop.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and err.strip() == "loop: SIGNOFF_HEADER is not set"


def test_bench_on_a_netlist_without_vfb_fails(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, re.sub(r"\bvfb\b", "vtrim", hierarchical()), "* empty\n")
    assert loop.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "no net vfb" in err and err.count("\n") == 1


def test_bench_fails_on_an_ngspice_error(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, hierarchical(), f".include {tmp_path / 'nokit.spice'}\n")
    assert loop.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "ngspice failed" in err


# CROSS-CHECK AGAINST A SECOND INJECTION POINT
def injected_bias(text):
    """pga_bias with a source Vinj (AC 1 V) from ctdiv to the gate of MP6, which moves to net ginj."""
    lines = text.splitlines()
    mp6 = [i for i, line in enumerate(lines) if line.split()[:1] == ["XMP6"]]
    assert len(mp6) == 1 and lines[mp6[0]].split()[2] == "ctdiv", "MP6's gate is not on ctdiv"
    words = lines[mp6[0]].split()
    words[2] = "ginj"
    lines[mp6[0]] = " ".join(words)
    end = next(i for i, line in enumerate(lines) if line.startswith(".ends"))
    lines.insert(end, "Vinj ginj ctdiv dc 0 ac 1")
    return "\n".join(lines) + "\n"


def test_probe_agrees_with_an_injection_at_the_ota_input(tmp_path):
    # The probe cuts the loop at the gates of M14; the deck opens it at the gate of MP6, where a single voltage
    # source suffices, and pinsize.loop's phase_margin reads both. tt, 27 C, 1.2 V, code 7, on the schematic.
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit_lib()} tt\n.temp 27\n.param vdd=1.2\n")
    probe = loop.run(tmp_path / "probe", header, hierarchical())[7]

    bias = tmp_path / "pga_bias_injected.spice"
    bias.write_text(injected_bias((ROOT / "design" / "pga_bias" / "pga_bias.spice").read_text()))
    deck = (INJECTION_DECK.read_text().replace("@LIB@", str(kit_lib())).replace("@ROOT@", str(ROOT))
            .replace("@BIAS@", str(bias)))
    run_deck(deck, tmp_path / "injection", "injection")
    injected = phase_margin(*read_data(tmp_path / "injection" / "gate_injection.txt"))

    assert abs(injected.t0_db - probe.t0_db) <= 0.5, (probe, injected)
    assert abs(injected.fu_hz / probe.fu_hz - 1) <= 0.1, (probe, injected)
    assert abs(injected.pm_deg - probe.pm_deg) <= AGREEMENT, (probe, injected)

    # The same tolerance would catch a probe off by a factor of 2 or with its sense swapped
    for wrong in (probe.pm_deg / 2, probe.pm_deg * 2, probe.pm_deg - 180):
        assert abs(injected.pm_deg - wrong) > AGREEMENT


def test_injected_bias_moves_only_the_gate_of_mp6():
    text = (ROOT / "design" / "pga_bias" / "pga_bias.spice").read_text()
    changed = injected_bias(text)
    assert "XMP6 da ginj tail tail" in changed and "Vinj ginj ctdiv dc 0 ac 1\n.ends pga_bias" in changed
    assert len(changed.splitlines()) == len(text.splitlines()) + 1
